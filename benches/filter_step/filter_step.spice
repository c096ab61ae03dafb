REEVE filter_step: 0.4 V differential step through the whole circuit

* fixture
.include benches/common/reeve_fixture.spice

* timing
* tstrobe0 comes from the fixture. The post script checks the step against the strobes.
.param tstep = {tstrobe0 + 18*tclk + 1n}
.param tstop = {tstrobe0 + 26*11*tclk + 50n}
.param twindow = {tstrobe0 + 20*11*tclk}
.csparam tstop = {tstop}
.csparam tstrobe0 = {tstrobe0}
.csparam twindow = {twindow}

* first gap window: the eleven rising clk edges that end the phases of the first running sample,
* from its p1 to the strobe, as the startup bench judges them
.param tfirst0 = {tstrobe0 - 10.5*tclk}
.param tfirst1 = {tstrobe0 + 0.5*tclk}
.csparam tfirst0 = {tfirst0}
.csparam tfirst1 = {tfirst1}

* gap window: the twelve rising clk edges of sample 4, from its p1 to the next p1
.param tgap0 = {tstrobe0 + 3*11*tclk - 0.5*tclk}
.param tgap1 = {tstrobe0 + 4*11*tclk + 0.5*tclk}
.csparam tgap0 = {tgap0}
.csparam tgap1 = {tgap1}

* input step at the start of phase 8 of sample 2
vinp inp_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 1.1)
vinn inn_source 0 pwl(0 0.9 {tstep} 0.9 {tstep+1n} 0.7)

.control
set lines = ( fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b dmp1e dmp1e_b dmp2e dmp2e_b dmp3e dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b fb1 fb1_b fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b smp10 smp10_b dmp1 dmp1_b dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b )
save outp outn strobe inp_source inn_source vdd vsupply#branch clk xtop.fb1e xtop.fb1e_b xtop.fb2e xtop.fb2e_b xtop.fb3e xtop.fb3e_b xtop.fb4e xtop.fb4e_b xtop.fb5e xtop.fb5e_b xtop.fb6e xtop.fb6e_b xtop.vcm6e xtop.vcm6e_b xtop.vcm7e xtop.vcm7e_b xtop.vcm8e xtop.vcm8e_b xtop.vcm9e xtop.vcm9e_b xtop.vcm10e xtop.vcm10e_b xtop.dmp1e xtop.dmp1e_b xtop.dmp2e xtop.dmp2e_b xtop.dmp3e xtop.dmp3e_b xtop.dmp4e xtop.dmp4e_b xtop.dmp5e xtop.dmp5e_b xtop.dmp11e xtop.dmp11e_b xtop.fb1 xtop.fb1_b xtop.fb2 xtop.fb2_b xtop.fb3 xtop.fb3_b xtop.fb4 xtop.fb4_b xtop.fb5 xtop.fb5_b xtop.fb6 xtop.fb6_b xtop.smp6 xtop.smp6_b xtop.smp7 xtop.smp7_b xtop.smp8 xtop.smp8_b xtop.smp9 xtop.smp9_b xtop.smp10 xtop.smp10_b xtop.dmp1 xtop.dmp1_b xtop.dmp2 xtop.dmp2_b xtop.dmp3 xtop.dmp3_b xtop.dmp4 xtop.dmp4_b xtop.dmp5 xtop.dmp5_b xtop.dmp11 xtop.dmp11_b xtop.sh6 xtop.sh6_b xtop.clr xtop.clr_b xtop.cm1 xtop.cm1_b xtop.cm2 xtop.cm2_b
tran 1n $&tstop 0 10n
* power while running, after clear
let supply_power = -v(vdd) * i(vsupply) * 1000
meas tran power_mw avg supply_power from=$&tstrobe0 to=$&twindow
let out = v(outp) - v(outn)
let input = v(inp_source) - v(inn_source)
let common = (v(outp) + v(outn)) / 2
wrdata step.txt out strobe input common

* switch lines over the first running sample, for the start-up gap rows
set tranplot = $curplot
let after_start = time ge $&tfirst0
let after_stop = time gt $&tfirst1
let first = length(time) - mean(after_start) * length(time)
let last = length(time) - mean(after_stop) * length(time)
setplot new
let time_window = {$tranplot}.time[{$tranplot}.first, {$tranplot}.last]
let clk = {$tranplot}.v(clk)[{$tranplot}.first, {$tranplot}.last]
let strobe = {$tranplot}.v(strobe)[{$tranplot}.first, {$tranplot}.last]
foreach line $lines
  let {$line} = {$tranplot}.xtop.{$line}[{$tranplot}.first, {$tranplot}.last]
end
setscale time_window
wrdata first_lines.txt clk strobe $lines

* switch lines over the gap window, for the gap rows
setplot $tranplot
let after_start = time ge $&tgap0
let after_stop = time gt $&tgap1
let first = length(time) - mean(after_start) * length(time)
let last = length(time) - mean(after_stop) * length(time)
setplot new
let time_window = {$tranplot}.time[{$tranplot}.first, {$tranplot}.last]
let clk = {$tranplot}.v(clk)[{$tranplot}.first, {$tranplot}.last]
let strobe = {$tranplot}.v(strobe)[{$tranplot}.first, {$tranplot}.last]
foreach line $lines
  let {$line} = {$tranplot}.xtop.{$line}[{$tranplot}.first, {$tranplot}.last]
end
setscale time_window
wrdata lines.txt clk strobe $lines
.endc
.end
