# test input for tests/test_crossings.py: a small locked-limits file
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "downconversion"
figure = "downconv.if_mhz"
min = 9.9
max = 10.1
unit = "MHz"

[[spec]]
name = "conversion_gain"
figure = "downconv.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "class_ab_current"
figure = "class_ab.current_ratio"
min = 1.5
unit = "x"

[[spec]]
name = "class_ab_current_mismatch"
figure = "class_ab.current_ratio"
min = 1.5
unit = "x"
samples = 8
corners = ["ss_hot"]

[[spec]]
name = "s11"
figure = "s11.worst_db"
max = -8
unit = "dB"
