[[spec]]
name = "eye"
figure = "lane.eye_mv"
min = 50
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj"
max = 12
unit = "pJ"
corners = ["tt"]

[[spec]]
name = "termination"
figure = "term.rdiff_ohm"
min = 85
max = 115
unit = "ohm"

[[spec]]
name = "raw"
figure = "offset.raw_mv"
unit = "mV"
stretch = true

[[spec]]
name = "ber"
figure = "model.log10_ber"
max = -12
stretch = true
