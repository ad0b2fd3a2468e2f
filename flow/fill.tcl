# Fillers are placed before detailed routing, so that its checks include them.
filler_placement $::env(FILL_CELLS)
check_placement
