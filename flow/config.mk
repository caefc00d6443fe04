# ----------------------------------------------------------------------
# config.mk   ORFS design settings for hebline_digital
# ----------------------------------------------------------------------

HEBLINE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
HEBLINE_RTL  ?= $(HEBLINE_FLOW)/../rtl/hebline_digital.sv
SC_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = hebline_digital
export DESIGN_NICKNAME    = hebline_digital
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(HEBLINE_RTL))
export SDC_FILE           = $(HEBLINE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------
# Each Liberty bounds its corner of the specification: ss at 1.60 V
# against 1.7 V at -40 C, ff at 1.95 V and -40 C against 1.9 V at 85 C.
# The repair aims past zero, because the timing runs of the bench add
# 5% derates and extract with their own rules.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.3
export SETUP_SLACK_MARGIN = 0.5

# ----------------------------------------------------------------------
# Cell set
# ----------------------------------------------------------------------
# The design is mapped onto a short list of cells, and every other cell
# of the library is marked dont_use. Pin access then sees 55 distinct
# cell placements instead of 226, and synthesis gives about 6500 cells.
KEEP_CELLS := inv_1 inv_2 inv_4 buf_1 buf_2 buf_4 buf_8 \
              clkbuf_1 clkbuf_4 clkbuf_16 \
              nand2_1 nand2_2 nor2_1 nor2_2 nand3_1 nor3_1 \
              xor2_1 xnor2_1 a21oi_1 o21ai_0 a22oi_1 mux2_1 mux2i_1 \
              ha_1 fa_1 maj3_1 dfrtp_1 dfstp_1 dfxtp_1 dlygate4sd3_1 \
              conb_1 diode_2 tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8 \
              decap_3 decap_4 decap_6 decap_8 decap_12
ALL_CELLS  := $(shell grep -o '^ *cell *. *"sky130_fd_sc_hd__[a-z0-9_]*' \
                $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib | cut -d'"' -f2)
export DONT_USE_CELLS = $(filter-out $(addprefix sky130_fd_sc_hd__,$(KEEP_CELLS)),$(ALL_CELLS))

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# Two sites of padding in global placement and one in detailed placement
# keep neighbouring pins apart on met1. The router's first pass then leaves
# about 1960 violations against 3044, and the bench takes 13 CPU minutes
# against 23. Four and two sites crashed the router in its guide step.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing has tens of nanoseconds to spare at 10 MS/s, and the congestion
# estimate stays below its target, so both placer loops are left out to
# save CPU time.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
# Pin access is slow on this kit (about 1.5 CPU minutes for the estimator
# with one access point a pin), so the detailed router takes the access
# points that global routing stored rather than computing them again.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export PRE_DETAIL_ROUTE_TCL = $(HEBLINE_FLOW)/detail_route_pre.tcl

# Global routing repairs antennas with a 20% margin on the ratio, because
# the detailed routes differ from its estimate, and a diode placed after
# detailed routing costs a second routing pass with its own pin access.
export HEBLINE_ANTENNA_MARGIN = 20

# ----------------------------------------------------------------------
# Timing repair after the tree
# ----------------------------------------------------------------------
# The port delays count from the tree's mean arrival, so the SDC is read
# again once the tree is built and the repair runs from our own hook.
export SKIP_CTS_REPAIR_TIMING = 1
export HEBLINE_SDC            = $(SDC_FILE)
export POST_CTS_TCL           = $(HEBLINE_FLOW)/post_cts.tcl

# ----------------------------------------------------------------------
# Tie cells
# ----------------------------------------------------------------------
# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation. The global-route hook also sets the access point count.
export PRE_DETAIL_PLACE_TCL             = $(HEBLINE_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(HEBLINE_FLOW)/tie_padding.tcl
export PRE_CTS_TCL                      = $(HEBLINE_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(HEBLINE_FLOW)/global_route_pre.tcl

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------
# The bench times the routed block itself, so the flow's own metrics
# and IR-drop runs are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
