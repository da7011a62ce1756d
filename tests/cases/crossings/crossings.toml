# Two crossings, three benches: the core extracted except in the trim bench
kind = "analog"
kit = "sky130"

[library]
cells = ["alfit_core", "alfit_bias"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "alfit_core"
layout = "build/layout/alfit_core.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "cold"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "high"

[[bench]]
name = "trim_sweep"
deck = "benches/trim_sweep.sp"

[[bench]]
name = "bandpass"
deck = "benches/bandpass.sp"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[spec]]
name = "trim_code0"
figure = "trim_sweep.f_low_khz"
unit = "kHz"
at = {temp = 27}
stretch = true
about = "Centre at code 0"

[[spec]]
name = "trim_code0_target"
figure = "trim_sweep.f_low_khz"
max = 845
unit = "kHz"
at = {temp = 27}
corners = ["tt"]
reason = "typical transistors only"
stretch = true
about = "Centre at code 0"

[[spec]]
name = "trim_step"
figure = "trim_sweep.step_max_pct"
max = 1.4
unit = "%"
at = {temp = 27}
stretch = true
about = "Largest trim step"

[[spec]]
name = "rejection"
figure = "bandpass.rejection_db"
unit = "dB"
stretch = true
about = "Rejection"

[[spec]]
name = "trimmed_code"
figure = "trim.code"
at = {temp = 27}
stretch = true
about = "Trim code"
