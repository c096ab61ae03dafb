Phase lines
===========

The sequencer drives every switch of the filter through one of the lines below.
Each line comes with its complement (suffix ``_b``), because every switch is a
transmission gate. A sample is eleven phases of one 5.5 MHz clock period each,
and ``p1`` to ``p11`` below are the decoded phases of the mod-11 counter, held
low while ``clr`` is asserted.

Lines ending in ``e`` are early copies. An early copy falls at least 0.5 ns
before its late twin, and every line of the next phase rises at least 1 ns and at
most 8 ns after the last line of the previous phase falls. Early copies drive the
switches on the vcm and summing-node side of a capacitor, so those open first
(bottom-plate sampling).

============== =========================== =========================================================
Line           High during                 Drives
============== =========================== =========================================================
fb1e .. fb5e   p_i or p_(5+i), fb1e in clr summing-node side of integrating capacitor C_i
fb1 .. fb5     p_i or p_(5+i), fb1 in clr  OTA-output side of C_i
fb6e, fb6      p11                         both sides of C6
clr            reset and 6 samples after   shorts across C1 to C5, input plates to vcm
sh6            p1 to p5, and clr           both plates of C6 to vcm
smp6 .. smp10  p6 .. p10                   signal plates of the caps of state j to the OTA output,
                                           smp6 also the input plates of Cb and Cd to inp, inn
vcm6e ..       p6 .. p10, and clr          summing-side plates of those caps to vcm
vcm10e
dmp1 .. dmp5,  p1 .. p5, p11, and clr      signal plates to vcm in their dump phase (coefficient
dmp11                                      caps), input plates of each Cb, Cd pair shorted together
dmp1e ..       p1 .. p5, p11               summing-side plates to the summing node
dmp5e, dmp11e
cm1, cm2       clk high, clk low, with gap CMFB switches, running throughout
============== =========================== =========================================================

``strobe`` rises at the clock edge that ends p11, no later than ``fb6e`` falls,
and stays high for one clock period. ``data`` takes the slicer's ``q`` at the
rising clock edge that ends ``strobe``.

Port order
----------

``reeve_sequencer`` (SystemVerilog and its SPICE netlist) has its ports in this
order, each line followed by its complement, with ``vdd vss`` last in SPICE::

  clk rst_n q
  fb1e fb1e_b .. fb6e fb6e_b  fb1 fb1_b .. fb6 fb6_b
  smp6 smp6_b .. smp10 smp10_b  vcm6e vcm6e_b .. vcm10e vcm10e_b
  dmp1 dmp1_b .. dmp5 dmp5_b dmp11 dmp11_b  dmp1e dmp1e_b .. dmp5e dmp5e_b dmp11e dmp11e_b
  sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b
  strobe data

``reeve_filter`` has the ports ``inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss``
followed by the same lines in the same order, from ``fb1e`` to ``cm2_b``.
