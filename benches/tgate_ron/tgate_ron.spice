* reeve_tgate worst on-resistance, 0.6 to 1.2 V

* supply and gate drive
vsup vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0

* 1 mV across the switch, current read in vmeas
vsig sig 0 0.9
vstep sig mid 1m
vmeas mid b 0
xdut sig b en en_b vdd 0 reeve_tgate

* the widest switch of the filter, five units as one pair
vstepw sig midw 1m
vmeasw midw bw 0
xwide sig bw en en_b vdd 0 reeve_tgate units=5

* off-state capacitance of terminal a, b held at vcm
vcm cm 0 0.9
voff off 0 0
voffb off_b 0 {vdd}
vac ac_in 0 dc 0.9 ac 1
rac ac_in c_a 1
xoff c_a cm off off_b vdd 0 reeve_tgate
vacw acw_in 0 dc 0.9 ac 1
racw acw_in cw_a 1
xoffw cw_a cm off off_b vdd 0 reeve_tgate units=5

.control
dc vsig 0.6 1.2 0.01
let ron = 1m / abs(i(vmeas))
let ron_worst = maximum(ron)
echo "ron_ohm = $&ron_worst"
let ron_wide = 5 * maximum(1m / abs(i(vmeasw)))
echo "ron_wide_per_unit_ohm = $&ron_wide"
ac lin 1 1meg 1meg
let c_off = abs(imag(i(vac))) / (2 * 3.14159265 * 1meg) * 1e15
echo "terminal capacitance off (fF): $&c_off"
let c_off_wide = abs(imag(i(vacw))) / (2 * 3.14159265 * 1meg) * 1e15 / 5
echo "terminal capacitance off, wide pair per unit (fF): $&c_off_wide"
.endc
.end
