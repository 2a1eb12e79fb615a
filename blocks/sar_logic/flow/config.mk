# The SAR logic's standard-cell flow (OpenROAD-flow-scripts, platform sky130hd). slope_pair.digital.orfs writes a
# config.mk into the run folder that sets the SP_* paths below (the RTL, the SDC written from spec/spec.yaml, the
# RTL's parameters from the table, this folder), the seed and the timing corners (CORNERS and <CORNER>_LIB_FILES:
# the kit's hd Liberty of each corner of digital_flow.corners), and then includes this file. Nothing is written
# into $FLOW_HOME.
export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(SP_RTL)
export SDC_FILE = $(SP_SDC)
export VERILOG_TOP_PARAMS = $(SP_TOP_PARAMS)

# The counters are 5 bits at most: no adder cells wanted (the platform's adder map would make each a chain of
# full adders); ABC maps them as plain gates, as the platform's own small designs do (designs/sky130hd/gcd), with
# its area script (the 50 ns clock needs no speed).
export ADDER_MAP_FILE :=
export ABC_AREA = 1
export SYNTH_HIERARCHICAL = 0

# A small block (about 90 flip-flops, 300 gates and the hold buffers): a loose core so that detailed routing
# converges in a few iterations on 2 cores.
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.40
# one empty site either side of every cell: room for the router to reach the cells' met1 pins (the first detailed
# routing pass starts with half the conflicts, and the whole route takes half the time)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# At the floorplan: an antenna diode on each input the logic never reads (its pin would be floating metal), and
# the pins placed (evenly, met2 / met3), so the flow skips its placement without pins.
export POST_FLOORPLAN_TCL = $(SP_FLOW_DIR)/post_floorplan.tcl

# The 50 ns clock leaves tens of ns of setup slack: timing-driven placement and the repair loops only cost run time
# on 2 cores (the sign-off STA, slope_pair.digital.sta, judges the routed result at every corner). A larger step
# bound lets the global placer converge in tens of iterations, not hundreds.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export MAX_PLACE_STEP_COEF = 1.2
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 100

# The flow sizes against placement estimates of the wires; the sign-off STA reads the routed SPEF and scales it by
# up to 1.1 (ss_cold): a 20 % margin on slew and capacitance keeps the SDC's limits at every corner.
export SLEW_MARGIN = 20
export CAP_MARGIN = 20

# Global routing with met1 and met2 derated (fastroute.tcl): fewer detailed-routing iterations.
export FASTROUTE_TCL = $(SP_FLOW_DIR)/fastroute.tcl

# The clock tree: buffers along its branches, so the root drives fewer than the SDC's max_fanout. Small clock
# buffers only: a 20 MHz tree over about 70 flops needs no clkbuf_16 (the flow's default picks them, 23 of them),
# and every idle cell's leakage counts against sar_logic.static_current (a clkbuf_16 leaks like 16 inverters).
export CTS_BUF_DISTANCE = 40
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2

# No buffer on every port: the ports face the analog blocks beside the macro (the comparator's outputs, the DAC's
# switch drivers) through the SDC's driving cell and load, which STA checks; a buffer a port (about 45) would only add
# leakage.
export DONT_BUFFER_PORTS = 1

# No large drivers anywhere: the 50 ns clock needs none, and they leak in proportion to their width.
export DONT_USE_CELLS += sky130_fd_sc_hd__*_6 sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16

# Setup and hold repaired after CTS at every corner by post_cts.tcl (the flow's own repair caps the buffers it adds).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SP_FLOW_DIR)/post_cts.tcl
