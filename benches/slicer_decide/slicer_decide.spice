* reeve_slicer decisions around a 0.1 V threshold

* Threshold common mode at both ends of the allowed range
.param cm_low=0.75 cm_high=1.05

* supply and bias, 10 uA bench reference into the bias block, a parameter so that a corner can move it
.param iref=10u
vsup vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbcn vbp vbcp vbs vdd 0 reeve_bias

* strobe as the sequencer drives it, high for one 5.5 MHz clock every 400 ns
vstb strobe_src 0 pulse(0 {vdd} 100n 1n 1n 180.8n 400n)
xstb_buf strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

* Inputs step 1 ns after the middle of each precharge. Differential input less
* the threshold, per decision: -50 (start), +10, -10, +50, -50 mV with the
* threshold common mode low, then +10, -10, +50, -50 mV with it high.
vinp inp_src 0 pwl(0 0.925 300n 0.925 301n 0.955 700n 0.955 701n 0.945 1100n 0.945 1101n 0.975
+ 1500n 0.975 1501n 0.925 1900n 0.925 1901n 0.955 2300n 0.955 2301n 0.945 2700n 0.945 2701n 0.975
+ 3100n 0.975 3101n 0.925)
vinn inn_src 0 pwl(0 0.875 300n 0.875 301n 0.845 700n 0.845 701n 0.855 1100n 0.855 1101n 0.825
+ 1500n 0.825 1501n 0.875 1900n 0.875 1901n 0.845 2300n 0.845 2301n 0.855 2700n 0.855 2701n 0.825
+ 3100n 0.825 3101n 0.875)
vthp thp_src 0 pwl(0 {cm_low+0.05} 1900n {cm_low+0.05} 1901n {cm_high+0.05})
vthn thn_src 0 pwl(0 {cm_low-0.05} 1900n {cm_low-0.05} 1901n {cm_high-0.05})

* source resistance of the filter output and of the threshold pins
rinp inp_src inp 1k
rinn inn_src inn 1k
rthp thp_src thp 1k
rthn thn_src thn 1k

xdut inp inn thp thn strobe q q_b vbs vdd 0 reeve_slicer

* q into the data flop of the sequencer, q_b on a wire estimate
vclk_hold clk_hold 0 0
xflop clk_hold q vdd 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfrtp_1
c_qb q_b 0 5f

.control
save vdd strobe q q_b
tran 0.1n 3.7u 0 0.05n

let vth = v(vdd)[0] / 2
let n = length(time)
let t_now = time[1,n-1]
let t_before = time[0,n-2]

* decisions 1 to 8 alternate between 1 and 0
let errors = 0
let delay_max = 0
let k = 1
while k < 9
  let t_strobe = 100n + k * 400n
  let want = k - 2 * floor(k / 2)
  let window = (t_now ge t_strobe) * (t_now lt t_strobe + 180n)

  let v_now = v(strobe)[1,n-1]
  let v_before = v(strobe)[0,n-2]
  let up = (v_now ge vth) * (v_before lt vth) * window
  let t_cross = t_before + (vth - v_before) * (t_now - t_before) / (v_now - v_before + 1e-12)
  let strobe_rise = minimum(t_cross * up + (1 - up))

  let v_now = v(q)[1,n-1]
  let v_before = v(q)[0,n-2]
  let edge = ((v_now ge vth) * (v_before lt vth) + (v_now lt vth) * (v_before ge vth)) * window
  let t_cross = t_before + (vth - v_before) * (t_now - t_before) / (v_now - v_before + 1e-12)
  let q_edge = minimum(t_cross * edge + (1 - edge))

  let end_window = (t_now ge t_strobe + 165n) * (t_now lt t_strobe + 170n)
  let q_late = maximum(v_now * end_window)
  let got = q_late gt vth
  if got ne want
    let errors = errors + 1
  end
  let delay = (q_edge - strobe_rise) / 1n
  if q_edge gt 0.5
    let delay = 180
  end
  echo "decision $&k: want $&want, q $&q_late V, strobe to q $&delay ns"
  if delay gt delay_max
    let delay_max = delay
  end
  let k = k + 1
end

echo "decision_errors = $&errors"
echo "delay_ns = $&delay_max"
.endc
.end
