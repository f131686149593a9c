# Yosys Tcl script: synthesise rtl/sharne_ctrl.sv to sky130_fd_sc_hd cells.
# Run from the project root: TMPDIR=/tmp yosys -c rtl/synth.tcl (rtl/ctrl.mk does this).
# Writes build/ctrl/sharne_ctrl.v (gate netlist) and build/ctrl/synth_stat.txt.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# cell interfaces (pin directions) for check and opt_merge
read_liberty -lib $lib
read_slang rtl/sharne_ctrl.sv
hierarchy -check -top sharne_ctrl
synth -top sharne_ctrl -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *clkinv* -dont_use *clkbuf*
# abc copies the reset inverter for each flop: merge identical cells
opt_merge -share_all
opt_clean -purge
# Each output drives about 50 fF in the macro (rtl/flow/constraint.sdc). A stacked inverting gate
# (NOR, NAND, AOI, OAI) at drive 1 pulls that up slower than the kit's 1.5 ns slew limit at
# ss 100 C 1.60 V (T1, T2 and SAN came out 1.65 to 1.81 ns), and the flow then adds a buffer
# cell: take such a gate at drive 2 (same cell count, the pins are the same). Inverters, buffered
# (X-output) gates and flops drive the load within the limit at drive 1.
set libtext [read [open $lib]]
foreach {- t} [regexp -all -inline {cell \("sky130_fd_sc_hd__([a-z0-9]+)_1"\)} $libtext] {
  if {![regexp {^(nand|nor)[0-9]|(oi|ai)$} $t]} continue
  if {[string first "cell (\"sky130_fd_sc_hd__${t}_2\")" $libtext] < 0} continue
  select -set drv o:* %ci1 t:sky130_fd_sc_hd__${t}_1 %i
  chtype -set sky130_fd_sc_hd__${t}_2 @drv
}
# no constant drivers are expected; map any to tie cells rather than leave them floating
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o build/ctrl/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/ctrl/sharne_ctrl.v
