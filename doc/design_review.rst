ramix design review table
=========================

The project's one review table. Findings DR-1 to DR-9 are those of "ramix
design review of the plan" (2026-12-23), found by reading and hand
arithmetic; DR-10 is a case of a second reading of the plan, about the
switch pair and the model's commutator; DR-11 was found by a run, the study
of the blocker's second-order product over mismatch; DR-16 was found at the
review of the drawn core ("ramix design review of the plan", second round).
For each: the failing case, its severity, the fix or the reason for none,
the test or run that covers it, and its state.

Severity: **high**, a row of the specification would fail; **medium**, a
budget of the architecture would be missed and a row's margin with it;
**low**, a figure would be misread.

Runs named below: "whole run" is ``signoff run signoff/ramix.toml`` as
``make test`` runs it (build/signoff/ramix; the README's table names its
commit); "core run" is ``signoff run signoff/core.toml``; "mgm" is ``make
mgm``; "lobuf" is ``make lobuf``; ``make p1db`` and ``make blocker-sweep``
write doc/p1db.md and doc/blocker_sweep.md; ``make crossings`` writes
doc/crossings.md; ``make mim-check`` writes doc/mim_check.md. In the whole run the core is simulated from its
extracted layout and the LO buffers and IF followers are transistor
schematics ("extracted" below); "schematic" marks figures of an all-schematic
run. No model is built yet.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 24 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - State
   * - DR-1 gate swing and bias time constant
     - vgs/vport = 2Q Cc/(Cc + Ct), not 2Q: with Cc = Ct the swing is 2 and
       the class-AB ratio at -15 dBm falls to ~1.3; Rb (Cc + Ct) >= 105 ns
       for any loop Q <= 3.
     - high
     - Cc ~ 8 Ct, loop Q ~ 2.3; large-signal windows open 1.5 us (4 tau)
       after the tone starts. The MIM spread (+-11.5 %) caps the swing at
       the high-C corners where S11 holds at every corner (design-notes 9).
     - benches/s11.sp at the four corners: gate_swing, loop_q, re_zin_ohm,
       worst_db (whole run); benches/class_ab.sp: gate_drift_mv.
     - S11 holds (worst -11.78 dB at ss_cold, extracted) and the gate drift
       (0.06 to 0.27 mV, extracted). Gate swing 4.06 at tt, 4.17 at ss_hot,
       3.66 at ff_cold, 3.45 at ss_cold against 3.6: **missed** at ss_cold,
       listed (signoff/pending: dr1_gate_swing); the class-AB ratio still
       holds at every corner (2.14 or more, extracted).
   * - DR-2 IIP3 budget against the blocker row
     - A gate-referred IIP3 of 320 mV lets a -22 dBm blocker move the gain
       by 1.9 dB.
     - high
     - Mgm 48 um (not 58) for a gate-referred IIP3 >= 0.6 V at every corner
       (design-notes 2); CL 3.9 pF so the followers do not slew on RF
       ripple (design-notes 1).
     - mgm (gate-referred IIP3 per corner); benches/blocker.sp at -22 dBm
       (whole run); ``make blocker-sweep`` at -28, -25, -22 dBm.
     - Holds: 0.733 V at ff_cold (lowest, mgm); blocker change 0.04 to
       0.20 dB at the four corners and 0.08 to 0.24 dB over 8 samples at
       ss_hot (extracted); in doc/blocker_sweep.md (extracted) 0.03, 0.07,
       0.12 dB at -28, -25, -22 dBm at tt, 1.8 to 2.1 x per 3 dB.
   * - DR-3 sign of the blocker figure; second-order product on the IF bin
     - A signed "loss" hides a rise (the stage expands at cold corners); the
       desired x blocker product lands on 10 MHz through any imbalance.
     - high
     - The row is the magnitude of the change; the bench averages blocker
       phases 0 and 180 degrees and prints the product apart (im2_dbc);
       bench LO PW = PER/2 - TR.
     - tests/test_spectrum.py (0.3 dB up and down both give 0.3; the phase
       average cancels a product that flips with the blocker's phase);
       benches/blocker.sp; im2_dbc over 8 mismatch samples at tt and ss_hot
       in doc/crossings.md.
     - Holds: gain_change_db >= 0 at every corner; im2_dbc -72 dBc nominal
       at tt (extracted: the drawn core's asymmetry); over mismatch, with
       the IIP2 it implies, in doc/crossings.md.
   * - DR-4 the model had nothing that compresses
     - A fitted I-V into an ideal commutator finds no 1 dB point, or one
       ~10 dB off: input_p1db and model_p1db_agreement fail.
     - high
     - The model's drain current gets a VDS factor, the commutator a
       compliance (DR-10), the follower a clipping.
     - The model bench and a transistor power sweep at tt (``make p1db``
       has the transistor side).
     - **Not built** (signoff/pending: model, ramix:spec:input_p1db,
       ramix:spec:model_p1db_agreement).
   * - DR-5 the model compared without the IF followers
     - 0.8 to 1.1 dB of offset against a 1 dB limit.
     - high
     - A follower fitted per corner; both sides compared at IFOUTP - IFOUTN.
     - The model bench at the four corners.
     - **Not built** (signoff/pending: model, ramix:spec:model_gain_agreement).
   * - DR-6 headroom budget without the IF swing
     - At -15 dBm the IF nodes drop by r IQ RL/2 plus the IF swing, under
       the followers' VGS,SF + VDSsat,sink; a 40 uA sink caps each output.
     - medium
     - None for the line: meeting it costs RL down to ~1.5 kohm, 3 dB of
       gain and noise in a receiver with no LNA ahead (design-notes 10).
       The compression it stands for is measured directly.
     - benches/class_ab.sp at -15 dBm: if_min_v, if_line_v, if_margin_v,
       vds_margin_gm_min_v, VDSsat from the deck's own DC sweep of nominal
       kit devices (Mgm's unit, the follower sink) in the same run, so that
       the deck runs on the extracted core and reads no result from outside
       it (whole run; design-notes 17); ``make p1db`` at ss_cold and tt
       (doc/p1db.md).
     - P1dB -13.8 dBm at ss_cold (>= -16, extracted, doc/p1db.md): holds.
       The IF-minimum line is **missed**: margin -0.29 V at ss_cold, -0.14 V
       at ss_hot, -0.11 V at tt, +0.04 V at ff_cold (extracted), listed
       (signoff/pending: dr6_if_headroom).
   * - DR-7 LO buffer power against the edge target
     - Driving an 8 um switch in 60 ps at 1.62 V cold takes 80 to 120 uA.
     - medium
     - Switch 8 um; LO edges <= 120 ps at ss_cold; buffer pfet 6 um
       (design-notes 4).
     - lobuf at ss_cold and tt; benches/power.sp, 8 mismatch samples at tt
       (whole run).
     - Holds: rise 99 ps, fall 87 ps at ss_cold, 102 ps at worst over the
       locked corners and the crossings (ss_hot; extracted core,
       doc/crossings.md); LO buffers 54.5 uA at tt (extracted).
   * - DR-8 class-AB targets from an ideal square law
     - The kit's curve gives ~1.9 x at tt and 1.65 x at ss_hot, not the
       ideal 2.2 x.
     - high
     - Vov ~ 0.12 V (Mgm 48 um at 200 uA).
     - mgm (ratio from the kit's DC curve per corner); benches/class_ab.sp
       at the four corners and over 8 mismatch samples at ss_hot (whole
       run).
     - Holds: kit curve 2.14 at tt, 1.93 at ss_hot (lowest); transistors
       2.14 or more at every corner (extracted).
   * - DR-9 probes that vanish on extraction; the bias source
     - A class-AB figure from Mgm's device probe stops at the layout; a
       1 Mohm bias source loses 6 to 8 % of IBIAS.
     - medium
     - The class_ab bench reads the board's Ls branch and probes only nets;
       IBIAS has 10 Mohm in parallel.
     - benches/class_ab.sp on the schematic and on the extracted core
       (whole run, ramix_core with its layout key).
     - Holds: benches/class_ab.sp probes only nets and runs on the
       extracted core in the whole run (ratio 2.14 to 2.49 at the four
       corners, 2.05 to 2.38 over 8 samples at ss_hot, extracted).
   * - DR-10 the switch pair, not the IF node, sets Mgm's drain
     - At ss_cold and -15 dBm the conducting switch is saturated: D = LO
       high - VGS(iD), ~0.4 V at the current peaks, near Mgm's VDSsat. A
       model whose commutator puts D at the IF node less a switch drop
       misses this compression, and only the model judges P1dB at ss_cold.
     - high
     - The model's commutator takes D as the lower of the LO high level
       less VGS(iD) and the IF node less the triode drop, fitted from a
       switch-pair run; a transistor P1dB sweep at ss_cold is recorded.
     - ``python -m ramix.gmid size`` (D = 0.84 V at tt, 0.62 V at ss_cold
       at 200 uA); benches/class_ab.sp (vds_gm_min_v); ``make p1db`` at
       ss_cold (doc/p1db.md).
     - The case holds on transistors (design-notes 5); the model is **not
       built** (signoff/pending: model).
   * - DR-11 several copies of the mixer in one bench under mismatch
     - The blocker bench ran the tone alone and the blocker at 0 and 180
       degrees on three copies, the class_ab bench idle and -15 dBm on two.
       Under mismatch each copy draws its own devices, so the figures
       compared different circuits: copy-to-copy gain read as a blocker
       gain change (0.02 to 0.38 dB at tt) and as a second-order product
       (im2 up to -32.6 dBc), and the class-AB ratio took two replicas.
     - medium
     - One copy in each bench, its stimuli run in turn (alterparam and
       reset keep a run's mismatch sample) (design-notes 12).
     - tests/test_post.py (three runs of one copy); benches/blocker.sp and
       benches/class_ab.sp over 8 samples at ss_hot (whole run); ``make
       im2-study`` takes one group's mismatch away at a time.
     - Fixed: blocker change over mismatch 0.08 to 0.24 dB at ss_hot
       (extracted).
   * - DR-16 MIM plates likely counted twice by the extraction
     - Magic's extraction with the kit's rules adds metal4-over-metal3
       area capacitance (84.03 aF/um2) under every MIM top plate, which
       the MIM model already holds: RFIN-G 683 fF (623 fF of it plate
       overlap), G-SRC 79 fF (65 fF), IFP-VDD and IFN-VDD 183 fF (161 fF).
       Cex was centred on this extraction, so without it the loop
       resonates higher and S11 moves at the low-C corners.
     - medium
     - None to the design: the sign-off stays on signoff's extraction, and
       the design is checked to hold both ways. Cex is not re-sized, since
       which netlist silicon follows is open (design-notes 18).
     - ``make mim-check`` (ramix/mim_check.py, outside CI): the overlap
       taken out of the Cw elements, core_s11 and downconv at the four
       corners on both netlists (doc/mim_check.md);
       tests/test_mim_check.py.
     - Holds: S11 worst -11.78 dB on the extraction (ss_cold), -9.56 dB
       on the corrected one (ss_hot), limit -8 dB; the resonance 6 to
       8.4 MHz higher; gain 17.76 dB or more on both (LO buffers and IF
       followers schematic in both).
