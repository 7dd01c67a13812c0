# Fillers before detailed routing
# Fillers placed after detailed routing are not checked by it; placed here, the router
# sees them.
filler_placement $::env(FILL_CELLS)
check_placement
