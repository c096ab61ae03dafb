* reeve_ota: fully differential folded cascode, common mode set through cmc
.subckt reeve_ota inp inn outp outn cmc vbn vbcn vbp vbcp vdd vss

* input pair and tail
xin1 folda inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58
* 120 uA at 0.6 uA/um, gm/ID near 18, 2.2 mS at ss_hot, for the gain at the swing limits
xin2 foldb inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20 ad=58 as=58 pd=400.58 ps=400.58
* matches xin1
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=192 l=2 nf=48 ad=55.68 as=55.68 pd=384.58 ps=384.58
* 24 units of 8/2, 225 to 250 uA with its drain at 0.2 to 0.25 V

* folding sources
xsrca folda vbp vdd vdd sky130_fd_pr__pfet_01v8 w=854 l=1 nf=244 ad=247.66 as=247.66 pd=1708.58 ps=1708.58
* 195 uA in 244 fingers of the 3.5/1 diode finger, half the density of 220 uA in 132, so that
* it keeps its gds near 40 uS at 0.2 V, all that is left to it at 1.25 V out and 1.62 V
xsrcb foldb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=854 l=1 nf=244 ad=247.66 as=247.66 pd=1708.58 ps=1708.58
* matches xsrca

* PMOS cascodes, outp folds from the inn side
xpcasa outn vbcp folda vdd sky130_fd_pr__pfet_01v8 w=405 l=0.5 nf=108 ad=117.45 as=117.45 pd=810.58 ps=810.58
* 75 uA at 0.19 uA/um, Vdsat 0.08 V at ss_hot so that it keeps a gm/gds near 40 at 0.17 V;
* wider loads the folding node and costs phase margin
xpcasb outp vbcp foldb vdd sky130_fd_pr__pfet_01v8 w=405 l=0.5 nf=108 ad=117.45 as=117.45 pd=810.58 ps=810.58
* matches xpcasa

* NMOS cascodes
xncasa outn vbcn sinka vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=24 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 75 uA, long for a gm/gds near 90 at 0.25 V and 0.55 V out; off the signal path, so its
* gate area costs no phase margin
xncasb outp vbcn sinkb vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=24 ad=46.4 as=46.4 pd=320.58 ps=320.58
* matches xncasa

* output sinks, part fixed and part under CMFB
xfixa sinka vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 30 uA, three 8/2 units
xfixb sinkb vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=48.58 ps=48.58
* matches xfixa
xcmfp sinka cmc vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 4.5 units, 45 uA when cmc equals vbn; the branch of 75 uA balances with cmc 0.3 to 5 mV below vbn
xcmfn sinkb cmc vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=9 ad=10.44 as=10.44 pd=72.58 ps=72.58
* matches xcmfp

* output compensation
xrzp outp compp vss sky130_fd_pr__res_high_po_1p41 l=5.3
* 1.5 kohm at tt, a zero near the crossover of the clear configuration
xcompp compp vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* 1.2 pF, holds the clear configuration's crossover below the folding-node pole
xrzn outn compn vss sky130_fd_pr__res_high_po_1p41 l=5.3
* matches xrzp
xcompn compn vss sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* matches xcompp
.ends reeve_ota
