# Transmission gate, slicer and sequencer

RON_CORNERS := tt ss_cold ff_cold

.PHONY: ron
ron: $(foreach corner,$(RON_CORNERS),build/ron/$(corner)/ron.txt)

build/ron/%/ron.txt: sweeps/ron/ron_%.spice sweeps/ron/ron_body.spice
	@mkdir -p $(@D)
	cp sweeps/ron/.spiceinit $(@D)/.spiceinit
	cd $(@D) && ngspice -b $(CURDIR)/sweeps/ron/ron_$*.spice > ngspice.log 2>&1
	sed -n '/^supply/,$$p' $(@D)/ngspice.log | grep -E '^(supply|wn_um|[0-9])' > $@
	cat $@

# Sequencer synthesis and transistor netlist
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQUENCER_RTL := rtl/reeve_delay.sv rtl/reeve_line.sv rtl/reeve_window.sv rtl/reeve_phase_state.sv \
  rtl/reeve_sequencer_drive.sv rtl/reeve_sequencer.sv
KIT_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
KIT_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: rtl logic-bench
rtl: build/rtl/reeve_sequencer.spice build/rtl/reeve_sequencer_drive.spice build/rtl/reeve_phase_cosim.vvp

build/rtl/reeve_sequencer.v build/rtl/reeve_sequencer_drive.v &: $(SEQUENCER_RTL) rtl/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/rtl/yosys.log -c rtl/synth.tcl

# Kit cells as copies with their parallel fingers merged, for simulation only
build/rtl/%.spice: build/rtl/%.v python/reeve/gatenet.py python/reeve/kitcells.py python/reeve/fingers.py \
  design/reeve_delay.spice
	$(PYTHON) -m reeve.gatenet $< -o $@ --top $* --macros design/reeve_delay.spice --merge-fingers

# Phase state for d_cosim in the whole-circuit benches
build/rtl/reeve_phase_cosim.vvp: rtl/reeve_phase_state.sv rtl/reeve_phase_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s reeve_phase_cosim -o $@ rtl/reeve_phase_state.sv rtl/reeve_phase_cosim.sv

# Self-checking bench and reset test
build/rtl/verilator/tb_sequencer: $(SEQUENCER_RTL) rtl/tb_sequencer.sv
	@mkdir -p $(@D)
	@verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style $(KIT_DEFINES) \
	  --top-module tb_sequencer -Mdir $(@D) -o tb_sequencer \
	  $(KIT_VERILOG) $(SEQUENCER_RTL) rtl/tb_sequencer.sv > $(@D)/build.log 2>&1 \
	  || { echo "logic-bench: Verilator build failed, see $(@D)/build.log" >&2; exit 1; }

build/rtl/icarus/tb_reset.vvp: $(SEQUENCER_RTL) rtl/tb_reset.sv
	@mkdir -p $(@D)
	@iverilog -g2012 $(KIT_DEFINES) -s tb_reset -o $@ \
	  $(KIT_VERILOG) $(SEQUENCER_RTL) rtl/tb_reset.sv > $(@D)/build.log 2>&1 \
	  || { echo "logic-bench: Icarus build failed, see $(@D)/build.log" >&2; exit 1; }

logic-bench: build/rtl/verilator/tb_sequencer build/rtl/icarus/tb_reset.vvp
	@build/rtl/verilator/tb_sequencer > build/rtl/verilator/run.log 2>&1 \
	  || { echo "logic-bench: Verilator run failed, see build/rtl/verilator/run.log" >&2; exit 1; }
	@grep -E '^failures = [0-9]+$$' build/rtl/verilator/run.log \
	  || { echo "logic-bench: no failure count in build/rtl/verilator/run.log" >&2; exit 1; }
	@vvp -n build/rtl/icarus/tb_reset.vvp > build/rtl/icarus/run.log 2>&1 \
	  || { echo "logic-bench: Icarus run failed, see build/rtl/icarus/run.log" >&2; exit 1; }
	@grep -E '^unknown_outputs = [0-9]+$$' build/rtl/icarus/run.log \
	  || { echo "logic-bench: no unknown count in build/rtl/icarus/run.log" >&2; exit 1; }
