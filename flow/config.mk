here := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(here)/../rtl/search.sv
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# abc aims at the 5 ns of presc, where the flow would read the 25 ns of clk from the sdc as ps
export ABC_CLOCK_PERIOD_IN_PS = 5000
# the platform's half-adder chain misses 5 ns at the slow corner, so abc builds the increments
export ADDER_MAP_FILE :=

# slow and fast corners
# the macro runs at 1.62 to 1.98 V and -40 to 85 C. Of the files in the folder, ss at 1.60 V and
# ff at 1.95 V are nearest the ends of the supply, and -40 C is the only temperature in range there.
cell_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(cell_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 2

# repair after the tree
# the port budgets move with the built tree, so post_cts.tcl reads the sdc again before the repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
export SEARCH_SDC = $(SDC_FILE)

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(here)/padding.tcl
export PRE_CTS_TCL = $(here)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(here)/padding.tcl
