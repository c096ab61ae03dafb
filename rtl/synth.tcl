# Yosys synthesis of the sequencer onto sky130_fd_sc_hd, tt Liberty
# The whole sequencer, and its timing half alone for the whole-circuit benches,
# where the phase state runs event-driven.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

foreach top {reeve_sequencer reeve_sequencer_drive} {
  design -reset
  read_liberty -lib $liberty
  # The loaded delay cell is a SPICE cell of the project (design/reeve_delay.spice).
  read_verilog -sv -lib rtl/reeve_delay.sv
  read_verilog -sv rtl/reeve_line.sv rtl/reeve_window.sv rtl/reeve_phase_state.sv \
    rtl/reeve_sequencer_drive.sv rtl/reeve_sequencer.sv
  hierarchy -check -top $top

  synth -top $top -flatten
  dfflibmap -liberty $liberty
  # Low-power isolation cells need a second supply, so they stay out.
  abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
  opt_clean -purge

  # Constants become tie cells, never ideal sources.
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  setundef -undriven -zero
  # Split buses so that an unused constant bit is dropped rather than written as an assign.
  splitnets
  opt_clean -purge

  tee -o $out/$top.stat stat -liberty $liberty
  check -assert
  write_verilog -noattr -noexpr -nohex -nodec $out/$top.v
}
