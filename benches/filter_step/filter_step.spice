REEVE filter_step: 0.4 V differential step through the whole circuit

* fixture
.include benches/common/reeve_fixture.spice

* timing
* First strobe after clear: two samples of clear after the release, six samples fewer than the
* 20.637 us of the eight-sample clear. The post script checks the step against the strobes.
.param tstrobe0 = 8.637u
.param tstep = {tstrobe0 + 18*tclk + 1n}
.param tstop = {tstrobe0 + 23*11*tclk + 50n}
.param twindow = {tstrobe0 + 20*11*tclk}
.csparam tstop = {tstop}
.csparam tstrobe0 = {tstrobe0}
.csparam twindow = {twindow}

* input step at the start of phase 8 of sample 2
vinp inp_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 1.1)
vinn inn_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 0.7)

.control
save outp outn strobe inp_source inn_source vdd vsupply#branch
tran 1n $&tstop 0 10n
* power while running, after clear
let supply_power = -v(vdd) * i(vsupply) * 1000
meas tran power_mw avg supply_power from=$&tstrobe0 to=$&twindow
let out = v(outp) - v(outn)
let input = v(inp_source) - v(inn_source)
wrdata step.txt out strobe input
.endc
.end
