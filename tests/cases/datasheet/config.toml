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

[[spec]]
name = "release"
figure = "amp.st_mv"
max = 100
unit = "mV"
at = {temp = [-40, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "release_mismatch"
figure = "amp.st_mv"
max = 100
unit = "mV"
samples = 2
corners = ["tt", "ff_hot"]
at = {temp = -40, vdd = 1.98}
reason = "the pull-up is strongest at cold and high supply"
