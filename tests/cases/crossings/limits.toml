# Locked rows of the known case: one corner-bound row, one stretch row and one mismatch row
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "high"

[[spec]]
name = "trim_step"
figure = "trim_sweep.step_max_pct"
max = 1.5
unit = "%"
at = {temp = 27}

[[spec]]
name = "trim_range_low"
figure = "trim_sweep.f_low_khz"
max = 850
unit = "kHz"
corners = ["tt"]

[[spec]]
name = "main_bandpass"
figure = "bandpass.rejection_db"
min = 12
unit = "dB"

[[spec]]
name = "trim_nominal_code"
figure = "trim.code"
min = 8
max = 23
corners = ["tt"]
at = {temp = 27}
stretch = true

[[spec]]
name = "mismatch_yield"
figure = "trim.code"
max = 3
samples = 40
corners = ["ss"]
at = {temp = 27}
