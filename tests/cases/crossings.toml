# The specification's ranges crossed: every process corner with res, cap and hbt at each
# extreme. The Makefile adds both supplies and both temperature ends to each corner.
# Used by `make crossings` only, outside CI.
include = "signoff/tiamesh.toml"

[[corner]]
name = "slow_passives_fast"
process = "ss"
vdd = 1.4
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "typical_passives_slow"
process = "tt"
vdd = 1.5
temp = 27
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "typical_passives_fast"
process = "tt"
vdd = 1.5
temp = 27
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_passives_slow"
process = "ff"
vdd = 1.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
