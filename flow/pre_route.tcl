# Before detailed routing: the filler cells (FILL_CELLS, no decaps) go in now, so the router
# works on whole rows and the fillers' rails come out clean
filler_placement $::env(FILL_CELLS)
check_placement -verbose
