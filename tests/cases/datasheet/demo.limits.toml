# corners and rows of a small example channel for the datasheet tables
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 98
max = 102
unit = "dBohm"

[[spec]]
name = "current"
figure = "amp.idd_ua"
max = 500
unit = "uA"
corners = ["tt"]

[[spec]]
name = "agreement"
figure = "model.agreement_pct"
max = 5
unit = "%"
corners = ["tt"]

[[spec]]
name = "offset"
figure = "amp.offset_na"
min = -5
max = 5
unit = "nA"
samples = 30
statistic = "3sigma"
stretch = true
