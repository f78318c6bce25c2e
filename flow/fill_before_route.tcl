# ------------------------------------------------------------------------------
# fill_before_route.tcl    Filler cells ahead of detailed routing
# ------------------------------------------------------------------------------

# Fillers go in before detailed routing, so that the router sees them and the
# routed layout is not changed afterwards.
filler_placement $::env(FILL_CELLS)
check_placement
