# Rows and corners of the electrical-characteristics case (tests/test_ec_table.py).
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 70

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 0

[[spec]]
name = "offset"
figure = "lim.err_mv"
min = -50
max = 50
unit = "mV"
at = {range = 1}

[[spec]]
name = "window"
figure = "lim.err_mv"
min = -50
max = 50
unit = "mV"
at = {range = [0, 1], temp = [0, 27, 70]}

[[spec]]
name = "drain"
figure = "iq.i_na"
max = 1000
unit = "nA"
corners = ["ss"]
reason = "the slow corner at 70 C alone"
at = {range = 1, temp = 70}

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {temp = [0, 70]}

[[spec]]
name = "spread"
figure = "lim.err_mv"
max = 10
unit = "mV"
samples = 30
statistic = "sigma"
at = {range = 1}
