Behavioural model
=================

Seven rows of the specification are judged on a model rather than on the
transistors: the gain at 20 and 90 kHz, the stopband yield under capacitor
mismatch, THD at 20 kHz, the output noise, and the 32-bit OOK pattern with and
without mismatch. Their records are too long for a transistor run (a THD
record is 1,600 samples, a transistor sample costs about two minutes of one
core). The model is a sampled-data charge-conservation model of the eleven
phases, ``python/reeve/model.py``, and it takes every figure it uses from
block benches that the ``model`` bench runs at the same corner on the
extracted OTA, CMFB and bias.

The charge model
----------------

All quantities are differential. In each phase one capacitor sits in the
OTA's feedback, and the island formed by its top plate, the summing node and
whatever is dumped into it holds a fixed charge ``Q``. With ``C_f`` the
feedback capacitor, ``C_n`` everything else on the summing node (the dumped
capacitors and the parasitic ``C_p``), ``v`` the summing-node voltage and
``y`` the OTA output,

.. code-block:: text

   C_f (v + y) + C_n v = Q          charge of the island
   y = f(v)                         the OTA's measured static transfer

The model solves the pair for ``v`` by bisection on the measured transfer,
which rises monotonically, and refuses a charge whose solution lies outside
the measured range. The transfer carries the finite gain at each output level,
its fall towards the ends of the swing, and the OTA offset (where ``f``
crosses zero). With ``f`` a line of infinite slope the model is the ideal one
of the capacitor table, and the tests hold it to the table's own state space
``x(k+1) = x(k) + A x(k) + b u(k)`` to 1e-15.

A phase that does not settle completely ends at

.. code-block:: text

   y_end = y + r (y_previous - y)

with the summing node following from the island's charge. ``r`` is measured
in the heaviest and the lightest update phase and interpolated over the update
load for the others. The dump phases and phase 11 take the larger of the two,
because the settling bench runs update phases only.

Switches leave charge on the plates they isolate. The model places three
classes, each as a charge per switch unit times the unit count of the netlist:

``feedback``
   the summing-side switch of the capacitor in feedback, on that capacitor's
   top plate at the end of each phase it is closed in;
``top``
   the switch from a shared top plate to vcm at the end of its sampling
   phase, on that plate, dumped with its group. Its charge has a constant
   part and a part proportional to the far plates' sample, because the
   channel charge divides between the vcm side and the capacitor through the
   on-resistance of the still-closed signal switch, which changes with the
   signal. The bench measures the class at both polarities of a full-scale
   sample and separates the two parts;
``short``
   the switch that shorts C6, on C6 as its clear ends before phase 11.

Both halves open from one line, so at the nominal corner the differential
charges of ``feedback`` and ``short`` are zero and only their mismatch
counts. Capacitor mismatch scales each capacitor by ``1 + e``. The kit models
``sky130_fd_pr__cap_mim_m3_1`` with a relative sigma of 0.47% um over the root
of ``(w + dw)(l + dw)`` for each instance, and the filter draws every 5 um by
5 um unit and every fraction as an instance of its own, so a capacitor's error
is the capacitance-weighted sum of its instances' draws.

Noise
-----

ngspice has no periodic noise analysis, so the noise row is an estimate. Two
kinds of source enter the model, each through its own impulse response to the
output samples ``y[k]``:

- kT/C of every switched capacitor on both halves, twice a sample (as its
  sampling ends and as its dump ends) and once for the clear of C6, each as a
  charge of variance ``2 k T C`` (differential) placed where the model places
  the capacitor's charge;
- the OTA's noise, as a random input offset in each phase whose variance is
  the integral of the phase configuration's ``.noise`` output (100 Hz to
  10 GHz) over the phase's noise gain ``(C_f + C_n) / C_f`` squared.

At 500 kS/s the band from 0 to 250 kHz holds the whole spectrum of the output
samples, so the row is the square root of the summed variances. With the OTA
noise off the model gives the synthesis's kT/C figure (258.1 uVrms at 85 C)
to within the rounding of the capacitor table.

Where each parameter comes from
-------------------------------

Every parameter is measured in the bench's own run folder at the corner that
signoff gives it, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and
nothing is carried over from another bench's run or from a file.

===================== =================================== ==========================================
Parameter             Block bench                          Deck
===================== =================================== ==========================================
OTA transfer          ``otaparams.transfer``               .dc of the OTA with its CMFB and bias,
                                                          open loop, the differential input swept
                                                          finely about the zero crossing and coarsely
                                                          out to both saturations
settling residual     ``otaparams.settling``               ota_settle's transient of the heaviest and
                                                          lightest update phase, read at the end of
                                                          the phase's settling window
summing parasitic     ``otaparams.summing_capacitance``    AC current into the OTA gates and the
                                                          summing-side switch units at 1 MHz
switch charge         ``switchcharge.switch_charges``      one transient of the three classes, both
                                                          halves from one line driven as the
                                                          sequencer drives it
OTA noise             ``otanoise.measure``                 .noise of each of the eleven phase
                                                          configurations, noiseless operating-point
                                                          aids
OTA and slicer offset ``offsets.offsets``                  the offset bench's deck, in this run
capacitor mismatch    ``model.draw_cap_errors``            the kit's sigma, seeded by the sample
===================== =================================== ==========================================

In a mismatch sample the header turns the kit's mismatch on, so the transfer,
the switch charges and the slicer offset are those of the sample, and the
capacitor errors are drawn with a seed that follows the sample's.

The rows
--------

``gain_dev_20k_db``, ``gain_dev_90k_db``
   the small-signal model around zero (the transfer's slope at its crossing,
   parasitic, settling, the corner's MIM values and the signal-dependent
   top-plate charge) as a one-sample linear map, its response less the
   synthesized response;
``stopband_yield_pct``
   200 capacitor draws with a fixed seed, each draw's least attenuation from
   150 to 250 kHz on a 50 Hz grid, and the share that holds 56 dB;
``thd_20k_dbc``
   a 0.8 V peak-to-peak differential sine at 20 kHz through the nonlinear
   model, 600 samples of start-up discarded and 1,000 samples (40 periods) in
   one FFT, every harmonic bin against the fundamental;
``noise_uvrms``
   the estimate above;
``ook_bits_correct``
   the 32-bit pattern of the synthesis (seed 11) at 50 kb/s with 0.2 V steps,
   each bit decided at its first sample plus the delay at which the model's
   own step response comes nearest its final value, against the slicer's
   0.1 V threshold plus its offset.

What the model leaves out
-------------------------

The model holds the output common mode at vcm, so the CMFB appears only
through the transfer measured with it. The transfer is static, and the
dynamics of a phase enter only through its settling residual. The input is
taken as sampled exactly, without the source impedance's settling. Charge
injection is placed for three classes of switches, and the late switches on
the signal side are taken to leave no charge on an island, which holds for
bottom-plate sampling. The switches' own thermal noise is in both the kT/C
terms and the phase configurations' .noise, so the noise estimate counts it
twice in the dump phases.
