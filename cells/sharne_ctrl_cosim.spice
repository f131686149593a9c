* sharne_ctrl, co-simulation view (same name and ports as the transistor view
* build/ctrl/sharne_ctrl.spice). For the long runs (top, model agreement): the
* synthesised gate netlist build/ctrl/sharne_ctrl.v runs in Icarus on the kit's cell
* Verilog models (-DFUNCTIONAL -DUNIT_DELAY=#1, 1 ns a gate), inside ngspice's d_cosim
* (simulation="ivlng"); built by 'make ctrl' into build/ctrl/sharne_ctrl_cosim.vvp
* (top module sharne_ctrl_cosim, rtl/sharne_ctrl_cosim.v).
*
* The .vvp is found as $ROOT/build/ctrl/sharne_ctrl_cosim.vvp: signoff replaces $ROOT
* with the project's root when it reads this file; tests/logic/ctrl_spice.py does the same
* in its deck, and benches/top.py copies the .vvp into its run folder and names it there.
* ngspice lower-cases the path: the root must be in lower case.
* A d_cosim that cannot open its .vvp only warns and drives nothing: benches that use this
* view must check that READY rises.
*
* Parameter vdd: the supply the bridges assume (set it to the deck's VDD). VSS = 0.
* Inputs: a kit buf_1 on each pin gives the driving block a CMOS load and the kit's
*   threshold; its output enters an adc_bridge at vdd/2.
* Outputs: dac_bridge (0 / vdd, 1 ns edges) into a kit buf_2 per pin, so the analog side
*   sees a real driver (the transistor view's outputs come from _1 cells rated >= 66 fF).
.subckt sharne_ctrl CLK PD CODE3 CODE2 CODE1 CODE0 BIAS_OK T3 T2 T1 T0 SAP SAN RST HOLD
+ READY CODE_ERR VDD VSS vdd=1.8
* input receivers
Xi_clk  CLK     VSS VSS VDD VDD r_clk  sky130_fd_sc_hd__buf_1
Xi_pd   PD      VSS VSS VDD VDD r_pd   sky130_fd_sc_hd__buf_1
Xi_c3   CODE3   VSS VSS VDD VDD r_c3   sky130_fd_sc_hd__buf_1
Xi_c2   CODE2   VSS VSS VDD VDD r_c2   sky130_fd_sc_hd__buf_1
Xi_c1   CODE1   VSS VSS VDD VDD r_c1   sky130_fd_sc_hd__buf_1
Xi_c0   CODE0   VSS VSS VDD VDD r_c0   sky130_fd_sc_hd__buf_1
Xi_bias BIAS_OK VSS VSS VDD VDD r_bias sky130_fd_sc_hd__buf_1
Ain [r_clk r_pd r_c3 r_c2 r_c1 r_c0 r_bias] [d_clk d_pd d_c3 d_c2 d_c1 d_c0 d_bias] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-11 fall_delay=1e-11
* the logic: ports in the order of module sharne_ctrl_cosim
Actl [d_clk d_pd d_c3 d_c2 d_c1 d_c0 d_bias] [q_t3 q_t2 q_t1 q_t0 q_sap q_san q_rst q_hold q_ready q_err] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/sharne_ctrl_cosim.vvp"]
Aout [q_t3 q_t2 q_t1 q_t0 q_sap q_san q_rst q_hold q_ready q_err]
+ [o_t3 o_t2 o_t1 o_t0 o_sap o_san o_rst o_hold o_ready o_err] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9
* output drivers
Xo_t3  o_t3    VSS VSS VDD VDD T3       sky130_fd_sc_hd__buf_2
Xo_t2  o_t2    VSS VSS VDD VDD T2       sky130_fd_sc_hd__buf_2
Xo_t1  o_t1    VSS VSS VDD VDD T1       sky130_fd_sc_hd__buf_2
Xo_t0  o_t0    VSS VSS VDD VDD T0       sky130_fd_sc_hd__buf_2
Xo_sap o_sap   VSS VSS VDD VDD SAP      sky130_fd_sc_hd__buf_2
Xo_san o_san   VSS VSS VDD VDD SAN      sky130_fd_sc_hd__buf_2
Xo_rst o_rst   VSS VSS VDD VDD RST      sky130_fd_sc_hd__buf_2
Xo_hld o_hold  VSS VSS VDD VDD HOLD     sky130_fd_sc_hd__buf_2
Xo_rdy o_ready VSS VSS VDD VDD READY    sky130_fd_sc_hd__buf_2
Xo_err o_err   VSS VSS VDD VDD CODE_ERR sky130_fd_sc_hd__buf_2
.ends sharne_ctrl
