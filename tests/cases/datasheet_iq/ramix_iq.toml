# Synthetic configuration of the datasheet's I/Q cases: the corners of
# signoff/ramix.limits.toml and the I/Q mode's rows as the project's
# interface names them (row, figure, corners, samples), in one file with no
# include. Made up for the tests; the project's own is signoff/ramix_iq.toml.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "low"
cap = "low"

# The one leaf, as the project's configuration gives it: the I/Q mixer
# drawn, simulated on the netlist given as `extracted` (here a made-up
# stand-in for build/layout/ramix_iq.merged.spice, beside this file).
[[cell]]
name = "ramix_iq"
layout = "build/layout/ramix_iq.gds"
extracted = "tests/cases/datasheet_iq/merged.spice"
schematic = ["ip/ramix_iq.spice"]

# Main function: each path downconverts a 403 MHz tone with the 393 MHz
# four-phase LO to a 10 MHz IF.
[[spec]]
name = "iq_downconversion_i"
figure = "iq_downconv.if_i_mhz"
min = 9.9
max = 10.1
unit = "MHz"
about = "I path IF tone frequency, strongest line 1 to 100 MHz, transistor schematics"
corners = ["tt"]
reason = "the main function is accepted at the typical corner; the gain rows hold every corner"

[[spec]]
name = "iq_downconversion_q"
figure = "iq_downconv.if_q_mhz"
min = 9.9
max = 10.1
unit = "MHz"
about = "Q path IF tone frequency, strongest line 1 to 100 MHz, transistor schematics"
corners = ["tt"]
reason = "the main function is accepted at the typical corner; the gain rows hold every corner"

[[spec]]
name = "iq_conversion_gain_i"
figure = "iq_downconv.gain_i_db"
min = 10
unit = "dB"
about = "I path conversion gain, differential IF voltage over RF port voltage, transistor schematics"

[[spec]]
name = "iq_conversion_gain_q"
figure = "iq_downconv.gain_q_db"
min = 10
unit = "dB"
about = "Q path conversion gain, differential IF voltage over RF port voltage, transistor schematics"

# Image rejection of the ideal IF combination I + jQ, each run over its own I
# phasor (design review DR-21): free of the input loop's tilt between 383
# and 403 MHz.
[[spec]]
name = "image_rejection"
figure = "irr.irr_db"
min = 30
unit = "dB"
about = "Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, transistor schematics"

[[spec]]
name = "image_rejection_mismatch"
figure = "irr.irr_db"
min = 30
unit = "dB"
about = "Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, transistor schematics, with mismatch"
corners = ["tt", "ss_cold"]
samples = 8
reason = "mismatch samples at the typical corner and at the corner with the lowest nominal image rejection; the row image_rejection holds every corner"

[[spec]]
name = "iq_quiescent_power"
figure = "iq_power.quiescent_mw"
max = 1.2
unit = "mW"
about = "Quiescent power including the 25 % LO gates and four followers, transistor schematics, with mismatch"
corners = ["tt"]
samples = 8
reason = "the specification sets quiescent power at typical, 1.8 V and 27 C; mismatch samples hold the replica and mirror ratios"

[[spec]]
name = "iq_s11"
figure = "iq_s11.worst_db"
max = -8
unit = "dB"
about = "Input reflection S11, worst from 400 to 406 MHz over the four held switch states, transistor schematics with the front end's extracted C as wire loads"

[[spec]]
name = "iq_class_ab_current"
figure = "iq_class_ab.current_ratio"
min = 1.5
unit = "x"
about = "Transconductor average current at -15 dBm input over quiescent, transistor schematics"

# Printed as the larger magnitude of the two paths' changes.
[[spec]]
name = "iq_blocker_gain_change"
figure = "iq_blocker.gain_change_db"
max = 1
unit = "dB"
about = "Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, transistor schematics"

[[spec]]
name = "iq_blocker_gain_change_mismatch"
figure = "iq_blocker.gain_change_db"
max = 1
unit = "dB"
about = "Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, transistor schematics, with mismatch"
corners = ["ss_hot"]
samples = 8
reason = "mismatch samples at ss_hot, as ramix's blocker row; the row iq_blocker_gain_change holds every corner"
