# A shortened signoff/ramix_iq.toml for tests/test_iq_fall_rate.py: three
# cells, one bench, the planted fault.
include = "signoff/ramix_iq.limits.toml"

[[cell]]
name = "ramix_mirror"
schematic = ["ip/ramix_mirror.spice"]

[[cell]]
name = "ramix_ifload"
schematic = ["ip/ramix_ifload.spice"]

[[cell]]
name = "ramix_ifbuf"
schematic = ["ip/ramix_ifbuf.spice"]

[[bench]]
name = "iq_blocker"
deck = "benches/iq_blocker.sp"
post = ".venv/bin/python -m ramix.post_iq iq_blocker"

[[fault]]
name = "iq_q_swapped"
patch = "tests/faults/iq_q_swapped.patch"
fails = "spec:image_rejection"
