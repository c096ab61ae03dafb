REEVE filter_ook: 4-bit on-off-keyed pattern at 50 kb/s through the filter and slicer

* fixture
.include benches/common/reeve_fixture.spice

* timing
* The strobe of sample 0 rises two samples of clear after the release (see filter_step).
* Bits start at phase 8 of sample 1 and last 10 samples. The run stops after the fourth decision.
.param tstrobe0 = 8.637u
.param tbit = 20u
.param tstart = {tstrobe0 + 7*tclk + 1n}
.param tstop = {tstrobe0 + (31 + 7)*11*tclk + 3*tclk}
.csparam tstop = {tstop}

* pattern 1011, 0.2 V differential steps
vinp inp_source 0 pwl(0 0.9 {tstart} 0.9 {tstart+1n} 1.0 {tstart+tbit} 1.0 {tstart+tbit+1n} 0.9
+ {tstart+2*tbit} 0.9 {tstart+2*tbit+1n} 1.0)
vinn inn_source 0 pwl(0 0.9 {tstart} 0.9 {tstart+1n} 0.8 {tstart+tbit} 0.8 {tstart+tbit+1n} 0.9
+ {tstart+2*tbit} 0.9 {tstart+2*tbit+1n} 0.8)

.control
save data strobe outp outn
tran 1n $&tstop 0 10n
let out = v(outp) - v(outn)
wrdata ook.txt v(data) v(strobe) out
.endc
.end
