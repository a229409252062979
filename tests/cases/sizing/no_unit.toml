# Load row without a unit
[[spec]]
name = "load_output"
figure = "load.vout_v"
min = 1.00
