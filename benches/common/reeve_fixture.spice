* bench fixture of reeve_top: supplies, clock, reset, references and pin loads
.include design/reeve_top.spice
.include design/reeve_filter.spice
.include build/rtl/reeve_sequencer_drive.spice
.include benches/common/reeve_sequencer_cosim.spice

.param tclk = {1/5.5e6}
.param tsupply = 1u
.param trelease = 2.2u
* First strobe after the six-sample clear, by the phase count: clk rises at tsupply and every tclk
* after, the first edge after trelease is the 8th, and two synchronizer edges, one edge that starts
* a sample, six samples of clear and one running sample later the strobe rises at the 87th edge,
* about 1 ns after clk (with the five-sample clear, the 76th edge gave 14.6374 us at tt and
* 14.6378 us at ss_cold in a run of the sequencer alone, and 14.637 to 14.638 us in startup runs).
.param tstrobe0 = {tsupply + 86*tclk + 1n}

* supply ramp
vsupply vdd_source 0 pwl(0 0 {tsupply} {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0

* clock and reset through their source impedance
vclock clk_source 0 pulse(0 {vdd} {tsupply} 1n 1n {tclk/2-1n} {tclk})
rclock clk_source clk 100
vreset rst_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rreset rst_source rst_n 1k

* references
ireference vdd iref 10u
vcommon vcm_source 0 0.9
rcommon vcm_source vcm 20
vthp thp_source 0 0.95
rthp thp_source thp 1k
vthn thn_source 0 0.85
rthn thn_source thn 1k

* input source impedance, sources inp_source and inn_source come from the deck
rinp inp_source inp 2k
rinn inn_source inn 2k

xtop vdd vss clk rst_n inp inn vcm iref thp thn outp outn data strobe reeve_top

* solver
* KLU, as in seq_gap: it spent 180 s where Sparse 1.3 spent 241 s on the first 3 us of the startup run at tt.
.option klu

* pin loads at the stated maximum
coutp outp vss 0.1p
coutn outn vss 0.1p
cdata data vss 20f
cstrobe strobe vss 20f
