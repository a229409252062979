# Test crossings of the crossing judge
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "cross_low"
process = "ss"
vdd = 0.30
temp = 0

[[corner]]
name = "cross_skew"
process = "sf"
vdd = 0.40
temp = 27
