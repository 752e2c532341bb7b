# test input for tests/test_crossings.py: a crossings configuration that
# includes the limits above and adds one corner and the target rows
include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "ff_hot_lv"
process = "ff"
vdd = 1.62
temp = 85

[[spec]]
name = "crossing_quiescent_power"
figure = "power.quiescent_mw"
max = 1.2
unit = "mW"
stretch = true

[[spec]]
name = "crossing_lo_rise"
figure = "lobuf.lo_rise_ps"
max = 120
unit = "ps"
stretch = true

[[spec]]
name = "crossing_lo_fall"
figure = "lobuf.lo_fall_ps"
max = 120
unit = "ps"
stretch = true

[[spec]]
name = "im2_blocker"
figure = "blocker.im2_dbc"
unit = "dBc"
stretch = true
samples = 8
corners = ["tt", "ss_hot"]
