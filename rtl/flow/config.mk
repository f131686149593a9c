# ORFS configuration of sharne_ctrl (rtl/flow.sh sets ROOT).
export DESIGN_NAME = sharne_ctrl
export DESIGN_NICKNAME = sharne_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/sharne_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# place and route the project's own gate netlist (rtl/synth.tcl, 36 cells): the layout is
# then the netlist that the transistor and co-simulation views simulate
export SYNTH_NETLIST_FILES = $(ROOT)/build/ctrl/sharne_ctrl.v
export SDC_FILE = $(ROOT)/rtl/flow/constraint.sdc
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
# ports are driven by and drive neighbouring blocks inside the macro: no port buffers
export DONT_BUFFER_PORTS = 1
export SETUP_SLACK_MARGIN = 0.1
export NUM_CORES = 2
# 15 sinks: small, low-leakage clock buffers. The flow's own arguments and no dummy load: by
# default it balanced its two leaves (6 and 9 sinks) with a clkinv_2 that drives nothing, a cell
# that leaks in power-down for a skew that does not matter at 2 MHz.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load
# No timing-driven placement: with 150 ns of setup slack at the slow corner, its only effect was a
# buf_2 on SAN to take the port's load off the gates that SAN feeds (3_3_place_gp.log).
export GPL_TIMING_DRIVEN = 0
