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
# no constant drivers are expected; map any to tie cells rather than leave them floating
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o build/ctrl/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/ctrl/sharne_ctrl.v
