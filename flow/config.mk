# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for the Fretta SAR logic
# ----------------------------------------------------------------------------

export DESIGN_NAME        = fretta_sar
export DESIGN_NICKNAME    = fretta_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FRETTA_ROOT)/rtl/fretta_sar.sv
export SDC_FILE           = $(FRETTA_ROOT)/flow/fretta_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------

# Small clock buffers: the tree feeds about 50 registers at 1 MHz, and the
# default 16x buffers cost about half of the logic's power.
export CTS_BUF_LIST       = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

# Timing is repaired after the tree from the project's own hook, which reads
# the SDC again with the tree built. ORFS has unset SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export FRETTA_SDC         = $(FRETTA_ROOT)/flow/fretta_sar.sdc
export POST_CTS_TCL       = $(FRETTA_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The router takes the pin access that global route has already stored in the
# database instead of computing it a second time. That pass was 82 s of the
# 346 s run (flow, AMD EPYC), and the routing comes out the same. The list
# replaces all of ORFS's own arguments, so its defaults are repeated, and it
# also applies when antenna repair reruns the router, which has not been needed.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
