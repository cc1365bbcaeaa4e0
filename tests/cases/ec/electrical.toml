# Mapping of the case, with an entry for a row that is not configured.
[window]
parameter = "Limit error"
conditions = "both ranges, 0, 27 and 70 C"

[offset]
parameter = "Limit error at RANGE 1"
conditions = "RANGE 1, each corner"

[later_row]
parameter = "A row still to come"
conditions = "none yet"

[drain]
parameter = "Quiescent current"
conditions = "ss, 70 C"

[margin]
parameter = "Phase margin"
conditions = "0 and 70 C"

[spread]
parameter = "Spread (sigma)"
conditions = "30 samples | tt"

[model_err]
parameter = "Model error"
conditions = "RANGE 1"

[slew]
parameter = "Slew"
conditions = "3 samples"

[slew_stretch]
parameter = "Slew, stretch"
conditions = "3 samples"
