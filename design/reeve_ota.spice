* reeve_ota: fully differential folded cascode, common mode set through cmc
.subckt reeve_ota inp inn outp outn cmc vbn vbcn vbp vbcp vdd vss

* input pair and tail
xin1 folda inp tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.6 nf=36 ad=104.4 as=104.4 pd=720.58 ps=720.58
* 120 uA, gm/ID near 19 at ss_hot; L = 0.6 lowers its gds on the folding node for the gain at
* the swing limits
xin2 foldb inn tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.6 nf=36 ad=104.4 as=104.4 pd=720.58 ps=720.58
* matches xin1
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=48 ad=55.68 as=55.68 pd=384.58 ps=384.58
* 24 units of 8/2, 225 to 255 uA with its drain at 0.21 to 0.28 V

* folding sources
xsrca folda vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2366 l=1 nf=676 ad=686.14 as=686.14 pd=4732.58 ps=4732.58
* 250 to 280 uA, 10 to 12% above the whole tail at every corner, so that a step that steers the
* whole tail to one side never cuts off that side's cascode; 676 fingers at the diode's 0.4 uA a
* finger keep its gds near 50 uS at the 0.2 V that is left to it at 1.25 V out and 1.62 V
xsrcb foldb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2366 l=1 nf=676 ad=686.14 as=686.14 pd=4732.58 ps=4732.58
* matches xsrca

* PMOS cascodes, outp folds from the inn side
xpcasa outn vbcp folda vdd sky130_fd_pr__pfet_01v8 w=787.5 l=0.5 nf=210 ad=228.38 as=228.38 pd=1575.58 ps=1575.58
* 150 uA at 0.19 uA/um, Vdsat 0.08 V at ss_hot so that it keeps a gm/gds near 40 at 0.17 V;
* longer or wider loads the folding node and costs phase margin
xpcasb outp vbcp foldb vdd sky130_fd_pr__pfet_01v8 w=787.5 l=0.5 nf=210 ad=228.38 as=228.38 pd=1575.58 ps=1575.58
* matches xpcasa

* NMOS cascodes
xncasa outn vbcn sinka vss sky130_fd_pr__nfet_01v8 w=480 l=4 nf=72 ad=139.2 as=139.2 pd=960.58 ps=960.58
* 150 uA, long for a gm/gds near 105 at 0.25 V and 0.55 V out; off the differential path, so
* its gate area costs no differential phase margin
xncasb outp vbcn sinkb vss sky130_fd_pr__nfet_01v8 w=480 l=4 nf=72 ad=139.2 as=139.2 pd=960.58 ps=960.58
* matches xncasa

* output sinks, part fixed and part under CMFB
xfixa sinka vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 60 uA, six 8/2 units
xfixb sinkb vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* matches xfixa
xcmfp sinka cmc vss vss sky130_fd_pr__nfet_01v8 w=76 l=2 nf=19 ad=22.04 as=22.04 pd=152.58 ps=152.58
* 9.5 units, 95 uA when cmc equals vbn; the branch balances with cmc 5 to 7 mV below vbn
xcmfn sinkb cmc vss vss sky130_fd_pr__nfet_01v8 w=76 l=2 nf=19 ad=22.04 as=22.04 pd=152.58 ps=152.58
* matches xcmfp

* output compensation
xrzp outp compp vss sky130_fd_pr__res_high_po_1p41 l=2
* 0.74 kohm at tt, a zero near the crossover of the clear configuration; above the zero the
* output sees this resistor, so a longer one raises the crossover and costs margin
xcompp compp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* 3.2 pF, holds the clear configuration's crossover near 60 MHz, below the folding-node pole
xrzn outn compn vss sky130_fd_pr__res_high_po_1p41 l=2
* matches xrzp
xcompn compn vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* matches xcompp
.ends reeve_ota
