# Small specification for the datasheet tests
[[corner]]
name = "tt_27"

[[corner]]
name = "ss_0"

[[spec]]
name = "noload_output"
about = "no-load output"
figure = "steady.vout_v"
min = 1.2
unit = "V"

[[spec]]
name = "noload_output_mc"
about = "no-load output of every sample"
figure = "steady.vout_v"
min = 1.12
unit = "V"

[[spec]]
name = "load_output"
about = "output at a 100 nA load"
figure = "load.vout_v"
min = 1.0
unit = "V"

[[spec]]
name = "input_power"
about = "input power at no load"
figure = "steady.pin_uw"
max = 5
unit = "uW"
