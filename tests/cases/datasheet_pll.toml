include = "tests/cases/datasheet_limits.toml"
name = "pll"

[library]
cells = ["pfd", "charge_pump", "pump_buffer", "loop_filter", "divider", "vco", "vco_amp"]
schematic = "circuits/{cell}.spice"

# pump_buffer has no layout here, so every bench that holds it is schematic
[[cell]]
name = "charge_pump"
layout = "build/gds/charge_pump.gds"
parasitics = "c"

[[cell]]
name = "pump_buffer"

[[cell]]
name = "vco"
layout = "build/gds/vco.gds"
parasitics = "c"

[[cell]]
name = "vco_amp"
layout = "build/gds/vco_amp.gds"
parasitics = "c"

[[bench]]
name = "loop"
deck = "tests/cases/datasheet_loop.sp"

[[bench]]
name = "vco"
command = "python3 benches/merged.py benches/vco.sp"
cell = ["vco", "vco_amp", "divider"]

[[bench]]
name = "pump"
command = "python3 benches/pump.py"
cell = ["pfd", "charge_pump"]

[[bench]]
name = "buffer"
deck = "tests/cases/datasheet_buffer.sp"

[[bench]]
name = "noise"
command = "python3 benches/noise.py"
cell = "vco"

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["pfd", "charge_pump", "pump_buffer", "loop_filter", "divider", "vco", "vco_amp"]
