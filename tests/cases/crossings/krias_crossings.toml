# Crossings case

name = "case_crossings"
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog regulator has no timing arcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.65
temp = 85
res = "high"
cap = "high"
params = {vref = 0.6, rref = 10000}

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
params = {vref = 0.6, rref = 10000}

[library]
cells = ["krias_pass"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
as_printed = ["loadreg_mv_ma"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "load_regulation"
figure = "dc.loadreg_mv_ma"
unit = "mV/mA"
max = 0.5

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
unit = "deg"
min = 45
at = {iload = [0, 1e-2]}
