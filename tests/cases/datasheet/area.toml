# Datasheet test configuration with an area row
include = "tests/cases/datasheet/config.toml"

[[spec]]
name = "area"
about = "layout bounding box"
figure = "pump.area_um2"
max = 200
unit = "um2"
