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
OTA transfer          ``otaparams.transfer``               the OTA with its CMFB and bias open loop,
                                                          the differential input swept finely about
                                                          the zero crossing and coarsely out to both
                                                          saturations, as backward-Euler steps of 1 s
                                                          checked against .dc points (a plain .dc
                                                          point of the extracted OTA fails its first
                                                          Newton solve)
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

Results
-------

The rows at the four corners, from the signoff run of the clean-clone CI run
(README, Run times) on the extracted OTA, CMFB and bias:

================== ============== ========= ========= ========= =========
Row                Limit          tt        ss_cold   ss_hot    ff_cold
================== ============== ========= ========= ========= =========
gain_20k (dB)      +-0.6          -0.017    -0.018    -0.017    -0.022
gain_90k (dB)      +-0.6          -0.016    -0.043    -0.039    -0.015
stopband_yield (%) at least 95    100       100       100       100
worst draw (dB)                   63.68     64.96     65.04     62.82
thd (dBc)          at most -60    -105.9    -101.0    -95.8     -111.0
noise (uVrms)      at most 400    452.1     424.3     476.5     447.2
of it kT/C                        235.8     200.8     238.9     233.9
of it the OTA                     385.7     373.8     412.3     381.1
ook_model (bits)   32             32        32        32        32
OOK margin (mV)                   97.4      97.6      97.4      97.5
================== ============== ========= ========= ========= =========

The same run holds the ten mismatch samples of ook_model_mismatch at tt: 32 of
32 bits in each. Their OTA offsets, read where the transfer crosses zero, run
from -0.85 to +0.71 mV, and the offset bench's deck in the same run gives the
same figures with the opposite sign (it reads the output in unity feedback) to
within 0.04 mV. The
largest capacitor error of a draw is 0.13%.

The block figures behind the rows:

===================================== ========= ========= ========= =========
Figure                                tt        ss_cold   ss_hot    ff_cold
===================================== ========= ========= ========= =========
OTA gain at 0 V (dB)                  73.92     72.01     72.31     74.65
OTA gain at +-0.66 V (dB)             72.99     70.58     68.90     74.11
OTA output saturation (V)             +-1.72    +-1.56    +-1.51    +-1.85
settling residual, phase 8            3.1e-6    6.2e-6    2.8e-6    3.1e-6
summing-node parasitic (fF a side)    1829      1826      1820      1835
top-plate charge (aC per unit per V)  -604      -45       -106      -599
OTA noise at the input, phase 8 (uV)  67.4      74.5      79.4      61.5
===================================== ========= ========= ========= =========

The transfer's slope is the OTA's static gain. ota_loop's ``dc_gain_db`` is
read at 10 kHz, near the OTA's open-loop pole, and lies 1.3 to 2.1 dB below the
transfer's gain at +-0.66 V, so the ota_gain row is the more conservative of the
two.

The noise row is missed at every corner. kT/C alone is close to its budget
(258.1 uVrms at 85 C in the synthesis, 238.9 uVrms here at ss_hot, where the
MIM corner is high), but the OTA's sampled noise is 374 to 412 uVrms against
the plan's 260. Two things raise it. The summing node carries 1.83 pF a side
instead of the plan's 0.33 pF, 1.27 pF of it the input pair's gates
(360/0.6), so every phase's noise gain ``(C_f + C_n) / C_f`` is larger than
planned, and the folding sinks and sources add 1.7 to 1.8 times the input
pair's noise power at 10 MHz. With kT/C as it is, the OTA's part must fall to
321 uVrms at ss_hot, 39% less noise power, within the settling and power rows.

Agreement with the transistors
------------------------------

filter_step compares its strobed samples with this model at its own corner:
its post script runs the same block benches on the netlists of its run. At
tt, on the extracted OTA, CMFB and bias, the 24 samples from the first that
the step reaches lie within 1.301 mV of the model (2.385 mV of the ideal
model of the capacitor table) in the clean-clone CI run, where filter_step at
tt took 49.8 minutes of one core, its post script's block benches included.

The planted fault cascode_bias_starved draws the PMOS cascode gate's diode at
six times its length, so vbcp falls by 0.3 to 0.4 V and the PMOS cascodes
leave saturation near the top of each output's swing. The OTA's gain at
+-0.66 V falls to 43.4 dB at ss_hot (53.2 dB at +-0.33 V) while it stays at 72.6 dB at 0 V, and the thd
row reads -53.2 dBc there, a miss that signoff counts as the catch.
