# The electrical-characteristics case: own rows beside the included ones.
include = "ec_case.limits.toml"

[[spec]]
name = "model_err"
figure = "model.err_mv"
max = 10
unit = "mV"
at = {range = 1}

[[spec]]
name = "slew"
figure = "slew.slew_vpms"
min = 40
unit = "V/ms"
samples = 3

[[spec]]
name = "slew_stretch"
figure = "slew.slew_vpms"
min = 80
unit = "V/ms"
stretch = true
samples = 3
