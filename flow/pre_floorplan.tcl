# Cell choice for the floorplan's timing repair
# The stock floorplan step repairs timing before it reads DONT_USE_CELLS, so the list is
# applied here as well.
set_dont_use $::env(DONT_USE_CELLS)
