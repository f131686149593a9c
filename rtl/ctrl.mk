# sharne_ctrl: synthesis, views and benches. Included by the project's Makefile; paths are
# relative to the project's root. Outputs in build/ctrl/ (never committed).
#   make ctrl             gate netlist, transistor view (.spice), co-simulation .vvp
#   make ctrl-test        Icarus bench (RTL and gates) and reset test
#   make ctrl-spice       ngspice: wake-up (tt; READY/RST at edge 32, HOLD one clock later),
#                         power-down current and HOLD/RST/READY levels (ff 70 C 1.89 V),
#                         transistor vs co-simulation view over 64 clocks
#   make ctrl-flow        stock ORFS flow, slow and fast corners
CTRL_KIT   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_LIB   := $(CTRL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_VMOD  := $(CTRL_KIT)/verilog/primitives.v $(CTRL_KIT)/verilog/sky130_fd_sc_hd.v
CTRL_BUILD := build/ctrl

.PHONY: ctrl ctrl-test ctrl-spice ctrl-flow ctrl-clean

ctrl: $(CTRL_BUILD)/sharne_ctrl.v $(CTRL_BUILD)/sharne_ctrl.spice $(CTRL_BUILD)/sharne_ctrl_cosim.vvp

$(CTRL_BUILD)/sharne_ctrl.v: rtl/sharne_ctrl.sv rtl/synth.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp yosys -q -l $(CTRL_BUILD)/yosys.log -c rtl/synth.tcl
	grep -A1 'cells$$' $(CTRL_BUILD)/synth_stat.txt | head -1

$(CTRL_BUILD)/sharne_ctrl.spice: $(CTRL_BUILD)/sharne_ctrl.v rtl/v2spice.py
	python3 rtl/v2spice.py $< $(CTRL_KIT)/spice/sky130_fd_sc_hd.spice $(CTRL_LIB) $@

$(CTRL_BUILD)/sharne_ctrl_cosim.vvp: $(CTRL_BUILD)/sharne_ctrl.v rtl/sharne_ctrl_cosim.v rtl/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s sharne_ctrl_cosim -o $@ \
	  rtl/timescale.v rtl/sharne_ctrl_cosim.v $< $(CTRL_VMOD)

ctrl-test: ctrl
	tests/logic/run_bench.sh rtl
	tests/logic/run_bench.sh gates
	tests/logic/run_reset.sh

ctrl-spice: ctrl
	python3 tests/logic/ctrl_spice.py wake --view gates
	python3 tests/logic/ctrl_spice.py pd --corner ff --vdd 1.89 --temp 70
	ROOT=$(CURDIR) python3 tests/logic/ctrl_spice.py compare --clocks 64

ctrl-flow: $(CTRL_BUILD)/sharne_ctrl.v
	rtl/flow.sh

ctrl-clean:
	rm -rf $(CTRL_BUILD)
