REEVE startup: supply ramp to the first strobe after clear

* fixture
.include benches/common/reeve_fixture.spice

* inputs at the common mode
vinp inp_source 0 0.9
vinn inn_source 0 0.9

.control
save outp outn strobe vdd xtop.vbn xtop.vbp xtop.clr
tran 1n 16.75u 0 10n
let common = (v(outp) + v(outn)) / 2
wrdata startup.txt common strobe v(vdd) v(xtop.vbn) v(xtop.vbp) v(xtop.clr)
.endc
.end
