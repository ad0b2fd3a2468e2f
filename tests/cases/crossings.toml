# The specification's ranges crossed: passives at the opposite extreme to the transistors.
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
name = "fast_passives_slow"
process = "ff"
vdd = 1.6
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
