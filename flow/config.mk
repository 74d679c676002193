# misty-lock: the logic (rtl/) through the stock OpenROAD flow for sky130hd, as installed in $FLOW_HOME.
# Read by the flow's Makefile: make -C $FLOW_HOME WORK_HOME=... DESIGN_CONFIG=<this file> (flow/run.sh).
MISTY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MISTY_ROOT := $(abspath $(MISTY_FLOW)/..)

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = misty_logic
export PLATFORM        = sky130hd

# SystemVerilog with a package: the flow's slang front end reads every file at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(MISTY_ROOT)/rtl/,pll_pkg.sv pll_sync.sv pll_rst_sync.sv pll_return_sync.sv \
                         pll_gray_cnt.sv pll_fcnt_dom.sv pll_cal.sv pll_seq.sv pll_regs.sv pll_logic.sv)
export SDC_FILE      = $(MISTY_FLOW)/constraint.sdc

# both Liberty corners of the kit in every timing step (signoff's closing notes): slow 1.60 V 100 C, fast
# 1.95 V -40 C, the kit's corners nearest the PLL's ss (1.71 V, 125 C) and ff (1.89 V, -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# a small block: a few hundred flops and their logic
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
