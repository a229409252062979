# Power row without its bound
[[spec]]
name = "load_output"
figure = "load.vout_v"
unit = "V"
min = 1.00

[[spec]]
name = "input_power_fast_hot"
figure = "steady.pin_uw"
unit = "uW"
