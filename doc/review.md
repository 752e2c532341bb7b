# ramix review table

Each finding of the design review of the plan ("ramix design review of the
plan", 2026-12-23, findings DR-1 to DR-9), the test or run that covers it,
and its state. Figures are from transistor schematics with estimated wire
loads (no layout is drawn, no model is built) and name the run that made
them: "whole run" is `signoff run signoff/ramix.toml` as `make test` runs it
(build/signoff/ramix, the README's table); "mgm" is `make mgm`
(`python -m ramix.gmid mgm`); "lobuf" is `make lobuf`; `make p1db` and
`make blocker-sweep` write their records to doc/p1db.md and
doc/blocker_sweep.md. The second review's
cases (issue 4) are in doc/design_review.rst.

| Finding | Test or run | State |
|---|---|---|
| DR-1 gate swing and bias time constant | benches/s11.sp at the four corners prints gate_swing, loop_q, re_zin_ohm, worst_db (whole run); benches/class_ab.sp prints gate_drift_mv | S11 met at every corner (worst -11.15 dB, ss_cold). Gate drift 0.02 to 0.28 mV (< 0.5 mV): holds. Gate swing 3.88 at tt and 3.90 at ss_hot, but 3.22 at ss_cold and 3.49 at ff_cold against 3.6: **missed** at the high-C corners. The kit's MIM spread (+-11.5 %) moves the loop's resonance, and a loop Q low enough for S11 at every corner caps the swing there (design-notes 9); class-AB ratio still >= 2.05 at every corner. Listed in signoff/pending (dr1_gate_swing). |
| DR-2 IIP3 budget against the blocker row | mgm prints the gate-referred IIP3 per corner; benches/blocker.sp at -22 dBm (whole run); `make blocker-sweep` at -28, -25, -22 dBm at tt and ff_cold (doc/blocker_sweep.md) | Gate-referred IIP3 0.733 V at ff_cold (lowest; 1.04 V at tt) after Mgm went from 58 to 48 um (design-notes 2): holds. Blocker change at -22 dBm 0.09 to 0.22 dB at the four corners (aim 0.5 dB): holds, after CL went to 3.9 pF (design-notes 1). The sweep grows ~ 1.8 x per 3 dB (0.042, 0.078, 0.135 dB at tt): third order, as DR-2 expects. |
| DR-3 sign of the blocker figure, second-order product on the IF bin | tests/test_spectrum.py: test_dr3_rise_and_fall_count_alike (0.3 dB up and down both give 0.3), test_dr3_averaging_cancels_im2_that_flips_with_blocker_phase; benches/blocker.sp averages blocker phases 0 and 180 and prints im2_dbc; bench LO has PW = PER/2 - TR (benches/board.spice) | pytest passes; gain_change_db is a magnitude (>= 0) at every corner; im2_dbc -92 to -111 dBc in the whole run: holds. |
| DR-4 the model had nothing that compresses | the model bench and a transistor power sweep at tt | **Not built** (signoff/pending: model, ramix:spec:input_p1db, ramix:spec:model_p1db_agreement). |
| DR-5 model compared without the IF followers | the model bench at the four corners | **Not built** (signoff/pending: model, ramix:spec:model_gain_agreement). |
| DR-6 headroom budget without the IF swing | benches/class_ab.sp at -15 dBm: if_min_v, if_line_v (VGS,SF + VDSsat,sink of the idle copy), if_margin_v, ifout_min_v, vds_margin_gm_min_v (whole run); `make p1db`, the transistor power sweep at ss_cold and tt (doc/p1db.md) | P1dB -13.7 dBm at ss_cold (>= -16 dBm) and -12.0 dBm at tt: holds. The IF-minimum line is **missed** at -15 dBm: margin -0.27 V at ss_cold, -0.14 V at ss_hot, -0.09 V at tt (+0.07 V at ff_cold); Mgm's VDS - VDSsat reaches -0.1 V at ss_hot. Kept for noise: design-notes 10. Listed in signoff/pending (dr6_if_headroom). |
| DR-7 LO buffer power against the edge target | lobuf at ss_cold and tt; benches/power.sp, 8 mismatch samples (whole run) | Rise 107 ps, fall 96 ps at ss_cold (<= 120 ps): holds, after the buffer's pfet went from 4 to 6 um (design-notes 4). LO buffers 58 uA at tt. Supply 0.65 to 0.73 mW over 8 samples (whole run): meets 1.2 mW; over the 0.65 mW target since the followers went to 60 uA (design-notes 1). |
| DR-8 class-AB targets from an ideal square law | mgm prints the ratio from the kit's DC curve per corner; benches/class_ab.sp on transistors at the four corners (whole run) | Kit curve, each corner's gate swing: 2.14 at tt, 1.93 at ss_hot (lowest), against 2.0 and 1.7. Transistors: 2.19 at tt, 2.06 at ss_hot (lowest), limit 1.5: holds. |
| DR-9 probes that vanish on extraction; the bias source | benches/class_ab.sp reads the board's Ls branch (0 V probe vls in benches/board.spice); IBIAS has 10 Mohm in parallel (ramix_ibias) | Holds on the schematic. The run on the extracted core waits for the layout (signoff/pending: drawn_core). |
