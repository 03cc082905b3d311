# Fillers go in before detailed routing, so the router sees their rails. The stock
# fill step after routing then finds no gaps left.
filler_placement $::env(FILL_CELLS)
check_placement
