# pll_ctrl through the stock OpenROAD flow ($FLOW_HOME), platform sky130hd.
# flow/run_flow.py runs it (make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=build/flow);
# paths below count from this file's folder.
PLL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PLL_ROOT := $(abspath $(PLL_FLOW)/..)
SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

# the same sources and order as rtl/synth.ys, read by Yosys's slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PLL_ROOT)/rtl/, pll_ctrl.sv regs.sv seq.sv band_search.sv \
                         gain_trim.sv lock_det.sv freq_count.sv)
export SDC_FILE = $(PLL_FLOW)/pll_ctrl.sdc
# the flow unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads this one
export PLL_CTRL_SDC = $(SDC_FILE)
# Yosys's delay target: the fastest clock (div, 10 ns)
export ABC_CLOCK_PERIOD_IN_PS = 10000

# slow and fast corners, each repaired by the flow: ss at 1.60 V and -40 C, ff at 1.95 V and
# -40 C, the supply's 1.71 ... 1.89 V inside (the kit has no view at 1.71 V). At 1.60 V the
# kit's ss cells are slower cold than at 100 C, its hottest view: a layout repaired at ss 100 C
# kept under 0.1 ns of setup slack at ss -40 C against 3.26 ns at 100 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan: about 2,700 cells, 24,000 um2 after synthesis
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# timing repair: the port budgets count from the built tree, so the flow repairs after CTS in
# post_cts.tcl (SDC read again there) and not in its own CTS step
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PLL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the worst setup and hold slack of each corner, after the final extraction
export POST_FINAL_REPORT_TCL = $(PLL_FLOW)/corner_report.tcl
