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
