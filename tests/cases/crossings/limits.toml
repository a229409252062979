# Test limits of the crossing judge
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 0.40
temp = 27

[[corner]]
name = "ss_0"
process = "ss"
vdd = 0.40
temp = 0
cap = "bcs"

[[spec]]
name = "output"
figure = "steady.vout_v"
unit = "V"
min = 1.20

[[spec]]
name = "output_mc"
figure = "steady.vout_v"
unit = "V"
min = 1.12
samples = 40
corners = ["ss_0"]

[[spec]]
name = "power"
figure = "steady.pin_uw"
unit = "uW"
max = 5
corners = ["tt_27"]

[[spec]]
name = "duty"
figure = "clock.duty_clk_pct"
unit = "%"
min = 45
max = 55

[[spec]]
name = "started"
figure = "startup.started"
min = 1

[[spec]]
name = "started_low"
figure = "startup.started"
min = 1
at = {vdd = 0.30}
stretch = true
