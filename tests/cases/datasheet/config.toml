# Datasheet test configuration
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "regulation_peak"
about = "peak of VOUT under regulation"
figure = "regulation.peak_v"
min = 1.14
max = 1.26
unit = "V"
