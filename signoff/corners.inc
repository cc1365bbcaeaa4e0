# The corners of the locked limits (vistaglimiter.limits.toml), for the drawn blocks' own
# configurations of kind analog.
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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"

[spice]
options = "reltol=1e-4 method=gear rshunt=1e14 trtol=1"
