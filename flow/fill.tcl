# fillers go in before detailed routing, so that the router's checker sees them
filler_placement $::env(FILL_CELLS)
check_placement
