kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85

[[spec]]
name = "settle"
figure = "loop.settle_cycles"
max = 70
unit = "reference cycles"
at = {band = [0, 1]}

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 3.0
unit = "us"
at = {band = [0, 1]}

[[spec]]
name = "phase_offset"
figure = "loop.phase_offset_ps"
min = -50
max = 50
unit = "ps"
at = {band = [0, 1]}

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50
unit = "deg"
at = {band = [0, 1]}

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 8
unit = "%"
samples = 2
corners = ["tt", "ff_hot"]
at = {vdd = [1.08, 1.32]}

[[spec]]
name = "buffer_stability"
figure = "buffer.phase_margin_deg"
min = 60
unit = "deg"
at = {vdd = [1.08, 1.32]}

[[spec]]
name = "vctrl_target"
figure = "vco.vctrl_target_v"
min = 0.40
max = 0.80
unit = "V"
corners = ["tt"]
at = {band = [0, 1], vdd = [1.08, 1.32]}

[[spec]]
name = "phase_noise"
figure = "noise.phase_noise_dbc_hz"
max = -85
unit = "dBc/Hz"
stretch = true
at = {band = 1}

[[spec]]
name = "settle_typical_low"
figure = "loop.settle_cycles"
max = 70
unit = "reference cycles"
corners = ["tt"]
at = {band = 0}

[[spec]]
name = "model_settle_typical_low"
figure = "model.settle_cycles"
max = 70
unit = "reference cycles"
corners = ["tt"]
at = {band = 0}

[[goal]]
figure = "model_agreement_low_pct"
value = "abs(spec.model_settle_typical_low / spec.settle_typical_low - 1) * 100"
max = 20
