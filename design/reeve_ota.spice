* reeve_ota: fully differential folded cascode, common mode set through cmc
.subckt reeve_ota inp inn outp outn cmc vbn vbcn vbp vbcp vdd vss

* input pair and tail
xin1 folda inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 100 uA at 2.5 uA/um, gm/ID near 18, 1.8 mS at ss_cold
xin2 foldb inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* matches xin1
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=176 l=2 nf=44 ad=51.04 as=51.04 pd=352.58 ps=352.58
* 22 units of 8/2, because its drain sits at 0.13 to 0.16 V below the diode's and twenty gave 180 uA

* folding sources
xsrca folda vbp vdd vdd sky130_fd_pr__pfet_01v8 w=462 l=1 nf=132 ad=133.98 as=133.98 pd=924.58 ps=924.58
* 220 uA, 132 fingers of the 3.5/1 diode finger; L = 1 halves the gds of L = 0.5, which set the gain
xsrcb foldb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=462 l=1 nf=132 ad=133.98 as=133.98 pd=924.58 ps=924.58
* matches xsrca

* PMOS cascodes, outp folds from the inn side
xpcasa outn vbcp folda vdd sky130_fd_pr__pfet_01v8 w=135 l=0.5 nf=36 ad=39.15 as=39.15 pd=270.58 ps=270.58
* 110 uA at 0.8 uA/um, gm/ID near 15 so that it keeps 0.2 V at 1.2 V out and 1.62 V
xpcasb outp vbcp foldb vdd sky130_fd_pr__pfet_01v8 w=135 l=0.5 nf=36 ad=39.15 as=39.15 pd=270.58 ps=270.58
* matches xpcasa

* NMOS cascodes
xncasa outn vbcn sinka vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 120 uA at 6 uA/um, gm/ID near 12
xncasb outp vbcn sinkb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matches xncasa

* output sinks, half fixed and half under CMFB
xfixa sinka vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 40 uA, four 8/2 units, long for the output resistance at 0.6 V out; the folding branch carries
* about 100 uA, so with six units the CMFB balanced at cmc 22 mV below vbn and the output 22 mV below vcm
xfixb sinkb vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xfixa
xcmfp sinka cmc vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 60 uA when cmc equals vbn, the balance that the CMFB refresh sets at vcm out (about 5 mV above it)
xcmfn sinkb cmc vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
* matches xcmfp

* output compensation
xcompp outp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 0.8 pF, holds the clear configuration's crossover below the folding-node pole
xcompn outn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* matches xcompp

* wire load estimates
cwfolda folda vss 20f
* estimate, folding node routing
cwfoldb foldb vss 20f
* estimate, folding node routing
.ends reeve_ota
