# sharne_ctrl timing constraints for the stock ORFS flow (rtl/flow.sh).
# fs = 2 MHz. Inputs CODE/BIAS_OK/PD come from the chip's logic and the bias block;
# CODE changes at least 10 ns after a rising edge (the driving register's clk-to-out)
# and settles within 100 ns. BIAS_OK is asynchronous and goes through a two-flop
# synchroniser; it is constrained like the others so that the tools time the first stage.
current_design sharne_ctrl
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports CLK]
# jitter and skew budget on setup; hold keeps a small one (no delay cells on the
# direct flop-to-flop paths of the LFSR and synchroniser)
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set ins [list [get_ports PD] [get_ports BIAS_OK] [get_ports {CODE[*]}]]
set_input_delay -max 100.0 -clock clk $ins
set_input_delay -min 10.0 -clock clk $ins
set_output_delay 100.0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $ins
# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
