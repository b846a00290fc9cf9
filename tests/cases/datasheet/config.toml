include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name = "margin"
figure = "amp.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "reserve"
figure = "amp.error_pct"
min = -1
max = 1
unit = "%"
stretch = true

[[spec]]
name = "ripple"
figure = "amp.ripple_na"
max = 1
unit = "nA"
samples = 3
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
