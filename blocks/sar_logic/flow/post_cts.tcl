# After clock-tree synthesis (POST_CTS_TCL; the flow's own repair is skipped, SKIP_CTS_REPAIR_TIMING = 1): repair
# setup and hold at every corner the flow was given (CORNERS: tt, ss_cold, ff_hot from spec/spec.yaml), with no cap
# on the buffers added (the flow's default cap, a share of the design's cells, can stop short of what the fast corner
# needs). The SDC's hold uncertainty is the skew margin only (spec/spec.yaml digital_flow, clock).
# The hold margin covers the step from placement parasitics to the routed ones (the sign-off STA reads the SPEF).
estimate_parasitics -placement
repair_timing -setup -hold -setup_margin 0 -hold_margin 0.1 -repair_tns 100 -max_buffer_percent 100 -verbose
detailed_placement
check_placement -verbose
