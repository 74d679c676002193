MISTY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MISTY_ROOT := $(abspath $(MISTY_FLOW)/..)

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = misty_logic
export PLATFORM        = sky130hd

# slang: the package, all files at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(MISTY_ROOT)/rtl/,pll_pkg.sv pll_sync.sv pll_rst_sync.sv pll_return_sync.sv \
                         pll_gray_cnt.sv pll_fcnt_dom.sv pll_clk_gate.sv pll_cal.sv pll_seq.sv pll_regs.sv pll_logic.sv)
export SDC_FILE      = $(MISTY_FLOW)/constraint.sdc

# both Liberty corners, every timing step
# nearest the PLL's ss and ff
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# a small block: a few hundred flops
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CPU (the flow's cost, misty-lock issue 19): the global route step finds every pin's access points and
# stores them; the detailed router takes them from there rather than finding them again (about 120 s of
# CPU). Its other arguments are the flow's own defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the always-on part of the reference clock at the pin (flow/place_ref.tcl; Design review, G3); the clock
# trees are built from the gates' outputs and fcnt, so the pin's net to the gate and the first standby
# flop has no buffer. The two calibration gates' outputs are named too (shared design review, K5, Q4): the
# clock tree step builds no tree behind a gate whose net is not listed (236 flops hung off one gate, 7.95 ns
# late at slow). No insertion delay and no dummy loads, and small buffers: balancing buffers on the free
# fcnt broke the counters' reset recovery by 1.29 ns and cost about 0.2 mW at 125 MHz (Failures)
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(MISTY_FLOW)/place_ref.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4 \
  -clk_nets {gclk fcnt u_cal.cclk u_fcnt.cclk}
