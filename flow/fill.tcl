# Fillers placed after detailed routing are never seen by the router, so
# they go in first.
filler_placement $::env(FILL_CELLS)
check_placement
