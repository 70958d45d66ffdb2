# Fill cells ahead of detailed routing
# The fillers go in before the router runs, so its violation count covers them too.
filler_placement $::env(FILL_CELLS)
check_placement
