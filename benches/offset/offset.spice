* offset: input offsets of reeve_ota and reeve_slicer in one mismatch sample, and their sum at the output

.param iref=10u
* slicer input less its threshold, stepped by the search below
.param excess=0

* supply, vcm and bias
vsup vdd 0 {vdd}
vcm vcm 0 0.9
iref vdd iref {iref}
xbias iref vbn vbcn vbp vbcp vbs vdd 0 reeve_bias

* CMFB clocks held, cm1 on and cm2 off
vlow low 0 0
xion low 0 0 vdd vdd on sky130_fd_sc_hd__inv_2
xioff on 0 0 vdd vdd off sky130_fd_sc_hd__inv_2
xion_b on 0 0 vdd vdd on_b sky130_fd_sc_hd__inv_2
xioff_b off 0 0 vdd vdd off_b sky130_fd_sc_hd__inv_2

* OTA in unity feedback, as in clear, so the differential output is its input offset
xota outn outp outp outn cmc vbn vbcn vbp vbcp vdd 0 reeve_ota
xcmfb outp outn cmfb vcm vbn on on_b off off_b vdd 0 reeve_cmfb
* The SC control node has no DC path, so a 1 Gohm path from a bench source sets the
* charge state that the clocked refresh keeps (cmc - vbn = output CM - vcm).
bcmdc cmdc 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
rcmdc cmdc cmfb 1e9
vcmlink cmfb cmc 0

* slicer at vcm with a 0.1 V threshold, inputs and threshold pins through 1 kohm
vthp thp_src 0 0.95
vthn thn_src 0 0.85
vinp inp_src 0 {0.95 + excess / 2}
vinn inn_src 0 {0.85 - excess / 2}
rinp inp_src inp 1k
rinn inn_src inn 1k
rthp thp_src thp 1k
rthn thn_src thn 1k
xslicer inp inn thp thn strobe q q_b vbs vdd 0 reeve_slicer
xflop low q vdd 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfrtp_1

* one strobe, 100 ns high, through the sequencer's buffer
vstb strobe_src 0 pulse(0 {vdd} 20n 1n 1n 100n 400n)
xstb_buf strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4

.control
save outp outn q vdd

* OTA offset
op
let ota = (v(outp) - v(outn)) * 1e3
echo "ota_offset_mv = $&ota"
let half = v(vdd) / 2
set ota = "$&ota"
set half = "$&half"

* Slicer offset by bisection to 0.3 mV, one decision a transient, read 38 ns after the
* strobe. Each transient starts from the operating point, so no decision carries over into
* the next. The search state lives in the const plot, as every transient makes a new plot.
alterparam excess = -0.15
reset
tran 0.1n 60n
let q_last = v(q)[length(time) - 1]
set q_low = "$&q_last"
alterparam excess = 0.15
reset
tran 0.1n 60n
let q_last = v(q)[length(time) - 1]
set q_high = "$&q_last"

setplot const
let bracket = ($q_low lt $half) * ($q_high gt $half)
if bracket eq 0
  echo "slicer decisions at -150 and +150 mV did not bracket its trip point"
end
let low_mv = -150
let high_mv = 150
let step = 0
while step < 10
  if bracket eq 0
    break
  end
  let middle = (low_mv + high_mv) / 2e3
  alterparam excess = $&middle
  reset
  tran 0.1n 60n
  let q_last = v(q)[length(time) - 1]
  set q_end = "$&q_last"
  setplot const
  if $q_end gt $half
    let high_mv = middle * 1e3
  else
    let low_mv = middle * 1e3
  end
  let step = step + 1
end

if bracket eq 1
  let slicer = (low_mv + high_mv) / 2
  echo "slicer_offset_mv = $&slicer"
  * DC gain from OTA offset to the filter output, from the synthesis report (make synthesis).
  * The unity-feedback offset above moves the filter output by +offset_gain times itself, so
  * the slicer flips when the ideal output less its threshold equals slicer - offset_gain * ota.
  let offset_gain = 0.013
  let budget = slicer - offset_gain * $ota
  echo "offset_budget_mv = $&budget"
end
.endc
.end
