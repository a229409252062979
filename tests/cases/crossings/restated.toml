# Test crossing with a row restated at another corner
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "cross_skew"
process = "sf"
vdd = 0.40
temp = 27

[[spec]]
name = "duty_skewed"
figure = "clock.duty_clk_pct"
unit = "%"
min = 45
max = 55
corners = ["ss_0"]

[[spec]]
name = "duty_tight"
figure = "clock.duty_clk_pct"
unit = "%"
min = 47
max = 55
corners = ["ss_0"]
