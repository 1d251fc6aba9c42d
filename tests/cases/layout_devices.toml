# Layout test cell of the core's device functions (drc and lvs), at the converter's corners

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vrefp = 1.4, vrefn = 0.4, vcm = 0.9, ibias = 1e-6, fclk_fast = 4e6, fclk_slow = 4e5}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"
params = {vrefp = 1.4, vrefn = 0.4, vcm = 0.9, ibias = 1e-6, fclk_fast = 4e6, fclk_slow = 4e5}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
params = {vrefp = 1.4, vrefn = 0.4, vcm = 0.9, ibias = 1e-6, fclk_fast = 4e6, fclk_slow = 4e5}


[library]
cells = ["ltadc_layout_devices"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
