# Synthetic configuration of the datasheet's I/Q cases: the drawn I/Q
# mixer's own run as signoff/iq_mixer.toml and its limits give it (corners,
# cell, the one row), in one file with no include. Made up for the tests.
kind = "analog"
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

[[cell]]
name = "ramix_iq"
layout = "build/layout/ramix_iq.gds"
lef = "build/layout/ramix_iq.lef"
schematic = ["ip/ramix_iq.spice"]

[[spec]]
name = "iq_mixer_image_rejection"
figure = "irr.irr_db"
min = 40
unit = "dB"
about = "Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, I/Q mixer drawn and extracted, nominal"
