# KRIAS netlist freeze

# keep every mapped cell
# The flow would otherwise drop the EN_A buffer and resize gates, and the layout
# must hold exactly the netlist that the SPICE decks simulate.
set_dont_touch [get_cells *]
