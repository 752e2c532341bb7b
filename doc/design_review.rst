ramix design review table
=========================

The project's one review table. Findings DR-1 to DR-9 are those of "ramix
design review of the plan" (2026-12-23), found by reading and hand
arithmetic; DR-10 is a case of a second reading of the plan, about the
switch pair and the model's commutator; DR-11 was found by a run, the study
of the blocker's second-order product over mismatch. DR-12 to DR-16 are
those of the design review's second round (2026-12-24), on the system
model and the datasheet, and on the drawn core's extraction. For each: the failing case, its
severity, the fix or the reason for none, the test or run that covers it,
and its state.

Severity: **high**, a row of the specification would fail; **medium**, a
budget of the architecture would be missed and a row's margin with it;
**low**, a figure would be misread.

Runs named below: "whole run" is ``signoff run signoff/ramix.toml`` as
``make test`` runs it (build/signoff/ramix; the README's table names its
commit); "core run" is ``signoff run signoff/core.toml``; "mgm" is ``make
mgm``; "lobuf" is ``make lobuf``; ``make p1db`` and ``make blocker-sweep``
write doc/p1db.md and doc/blocker_sweep.md; ``make crossings`` writes
doc/crossings.md; ``make mim-check`` writes doc/mim_check.md. Since the
whole mixer is drawn (layout/top.py, DR-17) the whole run simulates the
whole mixer extracted flat from its layout; rows older than that simulated
the extracted core with the LO buffers and IF followers as transistor
schematics ("extracted" below, each row says which); "schematic" marks figures of an all-schematic
run; "model" marks figures of the system model (model/ramix.va,
ramix/model.py: benches model and model_p1db of the whole run). Model
figures below are from the whole run of commit 565cbc4 (build/signoff/ramix,
each corner's model/CORNER/command.log), beside that run's transistor
figures; CI's runs of commits 178ad1c and d48363c printed the same figures but for
speed_ratio. The planted faults' figures
are from ``signoff sim`` on patched copies. DR-17 to DR-21 are those of the
third round (2026-12-24), on the drawn mixer and the I/Q mode; "iq run" is
``signoff run signoff/ramix_iq.toml`` (build/signoff/ramix_iq). Until the
I/Q mixer was drawn every iq run figure was schematic (the states below
that name runs of c7ea6a5 and e45bcca); since, the iq run simulates the
I/Q mixer extracted from its layout (signoff's extraction with its parallel
fingers merged, design-notes 37), and "iq_mixer run" is ``signoff run
signoff/iq_mixer.toml`` (its DRC, LVS, LEF and image rejection on the
unmerged extraction). "Drawn iq run" below is CI's whole iq run on a
clean clone of 6e7c95f (report of 2026-12-25 13:58 UTC; ramix_lo25 under
the quad, design-notes 39; SIGNOFF PASS, 11 of 11 rows, iq_q_swapped
caught) and "drawn iq_mixer run" that of iq_mixer.toml in the same CI run
(13:39 UTC; SIGNOFF PASS, iq_nb_branch_open caught); "first drawn iq run"
is the whole iq run of 2026-12-25 11:05 UTC on the layout of ebc7bbe,
before design-notes 39. CI on a clean clone of 38a2aa8 (the same circuit
and layout; runs of 14:20 to 14:38 UTC) printed the same figures. DR-22 to DR-26 are those of the fourth round
(2026-12-25); they belong to the power-down pin (EN), not built yet.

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
       Cex 28.14 um, centred between the two extractions of DR-16, lowers
       the swing at ss_cold from 3.45 to 3.29 (design-notes 22).
     - benches/s11.sp at the four corners: gate_swing, loop_q, re_zin_ohm,
       worst_db (whole run); benches/class_ab.sp: gate_drift_mv.
     - S11 holds (worst -10.64 dB at ss_cold, extracted) and the gate drift
       (0.04 to 0.25 mV, extracted). Gate swing 3.99 at tt, 4.26 at ss_hot,
       3.72 at ff_cold, 3.29 at ss_cold against 3.6: **missed** at ss_cold,
       listed (signoff/pending: dr1_gate_swing); the class-AB ratio still
       holds at every corner (2.13 or more, extracted). Figures from
       ``signoff sim`` of s11 and class_ab at each corner on the sizes of
       commit 4912b2f (design-notes 22).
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
       0.19 dB at the four corners and 0.09 to 0.22 dB over 8 samples at
       ss_hot (whole mixer extracted, CI's whole run of b568aab); in
       doc/blocker_sweep.md (extracted) 0.035, 0.066, 0.115 dB at -28, -25,
       -22 dBm at tt, 1.7 to 1.9 x per 3 dB.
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
     - Holds: gain_change_db >= 0 at every corner; im2_dbc -81.2 dBc
       nominal at tt and -78.9 dBc at ff_cold at -22 dBm (whole mixer
       extracted; ``make blocker-sweep`` on 6e7c95f, doc/blocker_sweep.md),
       with NB's column mirrored below the IF axis (IFP-NB 1.728, IFN-NB
       1.732 fF; -66.9 and -64.8 dBc before it, -71.9 and -70.5 after it)
       and the core's IF lines drawn as mirror images with a LOPI stub
       crossing both IF exits as LONI does (design-notes 16: the IF nodes'
       C to VSS and to the LO lines set the -71.9 dBc); no limit applies;
       over mismatch -59.9 to -42.3 dBc at tt (``signoff sim
       signoff/ramix.toml blocker --corner tt``, 8 samples, on that layout);
       -59.3 to -42.4 dBc at tt and -64.6 to -40.5 dBc at ss_hot (IIP2
       +20.4 and +18.5 dBm in the worst samples) in doc/crossings.md from
       ``make crossings`` on be6c6bd, before the IF lines were mirrored.
   * - DR-4 the model had nothing that compresses
     - A fitted I-V into an ideal commutator finds no 1 dB point, or one
       ~10 dB off: input_p1db and model_p1db_agreement fail.
     - high
     - Every device of the model, the switch pair and the followers
       included, is the forward-minus-reverse EKV equation (its own triode
       and saturation, DR-14) in the extracted core's network, so the model
       compresses where the transistors do: through the IF nodes' drop, the
       switch pair's D and the followers' headroom.
     - Bench model_p1db at tt (the model and the transistor circuit with
       the core extracted on the same 17 levels, p1db_compare.csv); bench
       model (p1db_dbm, if_cm_15_v) at the four corners; tests/test_sweep.py
       (P1dB finder on a curve that expands, then compresses).
     - Holds: P1dB -11.44 dBm model against -11.77 dBm transistors at tt
       (error 0.34 dB, limit 1.5; CI's whole run of 0a063c2 on the whole
       mixer extracted); model P1dB -13.31 (ss_cold) to -10.48 dBm
       (ff_cold); at ss_cold -13.31 dBm model against -13.38 dBm
       transistors, whole mixer extracted (``make model-sweeps`` on
       b998340, doc/model_sweeps.md).
   * - DR-5 the model compared without the IF followers
     - 0.8 to 1.1 dB of offset against a 1 dB limit.
     - high
     - The followers are fitted devices of the model (role follower,
       VSB stepped); both sides are compared at IFOUTP - IFOUTN into the
       next stage.
     - Bench model at the four corners: gain_error_db;
       follower_gain_error_db and follower_dc_error_mv against the
       ramix_ifbuf pair into the next stage (DR-12).
     - Holds: gain error 0.003 (ff_cold) to 0.085 dB (tt), limit 1;
       follower gain within 0.05 dB and its output DC within 6.0 mV.
   * - DR-6 headroom budget without the IF swing
     - At -15 dBm the IF nodes drop by r IQ RL/2 plus the IF swing, under
       the followers' VGS,SF + VDSsat,sink; a 40 uA sink caps each output.
     - medium
     - None for the line: meeting it costs RL down to ~1.2 kohm, about
       5 dB of gain and noise in a receiver with no LNA ahead
       (design-notes 10: RL at ~1.5 kohm, tried on the whole mixer
       extracted, still misses at ss_cold by 0.09 V for 2.0 dB of gain).
       The compression it stands for is measured directly.
     - benches/class_ab.sp at -15 dBm: if_min_v, if_line_v, if_margin_v,
       vds_margin_gm_min_v, VDSsat from the deck's own DC sweep of nominal
       kit devices (Mgm's unit, the follower sink) in the same run, so that
       the deck runs on the extracted core and reads no result from outside
       it (whole run; design-notes 17); ``make p1db`` at ss_cold and tt
       (doc/p1db.md).
     - P1dB -13.5 dBm at ss_cold (>= -16, whole mixer extracted,
       ``make p1db`` on b998340, doc/p1db.md): holds. The IF-minimum line is **missed**: margin -0.27 V
       at ss_cold, -0.14 V at ss_hot, -0.09 V at tt, +0.05 V at ff_cold
       (extracted; ``signoff sim`` of class_ab at each corner, Cex 28.14 um,
       design-notes 22; the same in CI's whole run of 6e7c95f), listed
       (signoff/pending: dr6_if_headroom) after three recorded attempts.
   * - DR-7 LO buffer power against the edge target
     - Driving an 8 um switch in 60 ps at 1.62 V cold takes 80 to 120 uA.
     - medium
     - Switch 8 um; LO edges <= 120 ps at ss_cold; buffer pfet 6 um
       (design-notes 4).
     - lobuf at ss_cold and tt; benches/power.sp, 8 mismatch samples at tt
       (whole run).
     - Holds: slowest edge 78.2 ps at ss_cold, LO buffers 48.6 uA at tt
       (whole mixer extracted; make budgets on b568aab, doc/budgets.md);
       87.3 ps at worst over the locked corners and the crossings (ss_hot;
       make crossings on b568aab, doc/crossings.md).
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
       ss_cold (doc/p1db.md); bench model: d_error_iq_mv, d_error_6iq_mv
       (the drawn switch instances, kit against model, LO held, IQ and
       6 IQ drawn out of D), vds_gm_min_v; ``make model-sweeps`` (the
       model's P1dB at ss_cold against the transistor sweep there).
     - Holds: D within 4.6 mV at IQ and 11.0 mV at 6 IQ at every corner
       (transistor D at 6 IQ 0.37 V at ss_hot, 0.40 V at ss_cold); the
       model's P1dB at ss_cold -13.31 dBm against -13.38 dBm for the
       transistors with the whole mixer extracted (doc/model_sweeps.md).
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
   * - DR-12 the device equation had no body terminal
     - An iD(vGS, vDS) equation gives the follower ~0.93 of gain where the
       kit gives ~0.76 (+1.5 dB at every corner), clips it ~2 dB late and
       puts the switch's VGS(iD) at VSB = D ~0.2 V low.
     - high
     - One bulk-referenced EKV equation (model/ramix.va) with a body
       factor gamma in the pinch-off voltage, fitted with VSB stepped 0 to
       0.9 V for the switch and the follower; a constant slope factor left
       errors up to 90 % and was replaced (design-notes 19).
     - Bench model at the four corners: follower_gain_error_db,
       follower_dc_error_mv (the ramix_ifbuf pair into the next stage,
       aim 0.1 dB, 20 mV), d_error_iq_mv, d_error_6iq_mv (aim 20 mV);
       planted fault model_source_referred (the equation referred to the
       source) caught by model_gain_agreement; tests/test_model.py (the
       compiled Verilog-A against the Python equation, nfet and pfet with
       the body below the source).
     - Holds: follower gain -0.05 to -0.03 dB, DC +4.0 to +6.0 mV; D
       -4.6 to +11.0 mV. The planted fault: gain error 1.66 dB at
       ss_cold, 1.69 dB at ff_cold (0.09 dB at tt).
   * - DR-13 the model's network was the schematic's
     - The schematic's Cc, Cex and Cgs leave out the drawn ~0.2 pF on Ct
       and 125 fF on RFIN; with wire capacitance that does not follow the
       MIM's corners, three corners would miss the gain agreement with a
       perfect device fit.
     - high
     - The model's network is the run's extracted netlist: every MIM and
       res_high_po an ideal C or R valued by a run of that kit device at the
       corner (its parasitic C to the body split between its ends), every
       wiring capacitor copied by net pair, each device's Cgs, Cgd, Cgb,
       Cdb, Csb from the kit at its operating point (the mean of the two
       switch states).
     - Bench model at the four corners: swing_error_db and zin_error_ohm
       (switches held in each state, .ac at 403 MHz, model against
       extracted core; aim 0.1 dB and 2 ohm), then gain_error_db.
     - Holds for Zin (0.42 to 1.24 ohm) and the gain; the gate swing
       differs by 0.03 to 0.14 dB, **over the 0.1 dB aim** at ss_hot
       (0.142 dB), with the gain error 0.07 dB there. The first fit,
       without gds/ID as a constraint, was 0.19 dB over at ss_cold: the
       pfet mirror's output set IQ 2 % high (design-notes 19).
   * - DR-14 one saturation voltage for every gate voltage
     - tanh(vDS/vsat) puts the knee at one vDS: at ss_cold, -15 dBm,
       Mgm's VDS reaches its VDSsat and carries nearly full current, which
       a current-weighted vsat passes at 41 %.
     - high
     - The forward-minus-reverse form: VDSsat follows the overdrive, DIBL
       in the pinch-off voltage, no tanh or lambda; Mgm's fit has VDS
       0.05 to 1.2 V.
     - Bench model: knee_error_pct (model against kit iD at VGS,Q + 0.3 V,
       VDS 0.1 to 0.3 V), vds_gm_min_v at -15 dBm beside class_ab's
       vds_gm_min_v of the same whole run.
     - The knee reads 19 to 24 % high (the kit's series resistance and
       velocity saturation, design-notes 19), and the model's Mgm reaches
       a VDS 56 to 64 mV lower than class_ab's at -15 dBm (0.279 against
       0.342 V at tt, 0.162 against 0.219 V at ss_cold); the compression
       that both could misplace agrees: P1dB within 0.30 dB at tt and
       0.11 dB at ss_cold (doc/model_sweeps.md).
   * - DR-15 a fit judged on current misses gm/ID at IQ
     - IQ is ~4 % of the current at vGS = 1.4 V: a least-squares fit on
       current allows ~12 % of gm/ID error at IQ, the whole 1 dB.
     - high
     - ln iD over VGS,Q +- 0.45 V for Mgm's kind, gm/ID at the operating
       point as a constraint (from a 1 mV sweep of the kit's unit there),
       Ut from the corner's temperature ($vt in the Verilog-A).
     - Bench model: gmid_error_pct (aim 3 %), curve_ratio_kit and
       curve_ratio_model (the class-AB ratio of the kit's and the fitted
       curve), current_ratio (the model's Ls branch at -15 dBm) beside
       class_ab.current_ratio of the same whole run (aim 5 %).
     - Holds: gm/ID error -0.94 to -1.00 %; the fitted curve's class-AB
       ratio within 3.5 % of the kit's (2.143 against 2.071 at ss_hot, the
       worst); the model's Ls-branch ratio at -15 dBm within 2.2 % of
       class_ab.current_ratio (2.256 against 2.247 at tt, 2.184 against
       2.136 at ss_hot).
   * - DR-16 MIM plates likely counted twice by the extraction
     - Magic's extraction with the kit's rules adds metal4-over-metal3
       area capacitance (84.03 aF/um2) under every MIM top plate, which
       the MIM model already holds: RFIN-G 683 fF (623 fF of it plate
       overlap), G-SRC 81 fF (67 fF; 79 and 65 fF with the first Cex of
       27.8 um), IFP-VDD and IFN-VDD 183 fF (161 fF; 185 and 184 fF in
       the whole mixer extracted flat, the top's wiring). Cex was first
       centred on this extraction alone, so without the overlap the loop
       resonated 6 to 8.4 MHz higher and S11 fell to -9.56 dB at ss_hot.
     - medium
     - The sign-off stays on signoff's extraction, since which netlist
       silicon follows is open. Cex from 27.8 to 28.14 um (Cc unchanged),
       centred between the two netlists: the worst S11 of the one equals
       the other's (design-notes 22). The aim of -11 dB on both is missed
       by ~ 0.4 dB: the MIM corners' spread and the overlap both scale
       with the MIM area, so no Cex or Cc narrows them (runs from 28.0 to
       28.3 um, and Cc units of 28.4 and 29.0 um, in the note).
     - ``make mim-check`` (studies/mim_check.py, outside CI): the overlap
       taken out of the Cw elements of the core's extraction (core_s11)
       and of the whole mixer's flat one (downconv), each at the four
       corners on both netlists (doc/mim_check.md, commit a342291);
       tests/test_mim_check.py; core run (core_s11).
     - Holds against -8 dB: S11 worst -10.64 dB on the extraction
       (ss_cold), -10.63 dB on the corrected one (ss_hot) (-11.78 and
       -9.56 dB with 27.8 um); the -11 dB aim on both is **missed**,
       listed (signoff/pending: dr16_s11_both); gain 18.41 dB or more
       extracted, 18.00 dB or more corrected (ss_hot; the whole mixer
       extracted flat in both);
       blocker gain change 0.193 dB at ss_hot (extracted, ``signoff sim``).
   * - Second round, datasheet: definitions beside Fong's mixer
     - The side-by-side with Fong's 900 MHz class AB mixer (section 4.1,
       Table 4.1) would set ramix's voltage gain (RF port to differential
       IF, into 20 kohm across and 1 pF each side) and model-only P1dB and
       IIP3 beside his measured power gain and intercepts as if alike; a
       blocker sweep run on one netlist could be marked as another.
     - low
     - ramix/datasheet.py names both definitions on each line and marks
       each ramix figure model or extracted mixer (the whole mixer
       extracted flat; runs made before the top was drawn read as
       extracted core or schematic) and each of Fong's measured, with its
       table and section; every curve's mark is read from its run's
       netlist (cells.spice), not assumed.
     - tests/test_datasheet.py (synthetic run tree: both definitions on
       the gain, IIP3 and P1dB lines; a blocker sweep on each of the three
       netlists marked as run; a flat head line on a netlist that is not
       flat refused); ``make datasheet``.
     - Holds: doc/datasheet.md and its five plots generated by ``make
       datasheet`` from the whole runs of commit d48363c (CI's clean
       clone, 2026-12-24 06:50 UTC) and ``make blocker-sweep`` of the same
       commit; every line names both definitions and its mark.
   * - DR-17 the whole mixer as one leaf breaks the model and loses a fault
     - With ramix the one listed leaf, the model's netlist reader finds no
       ramix_core, ramix_ifbuf or ramix_lobuf subcircuit and the four model
       rows go unmeasured; lo_phase_copy patches only the top schematic.
     - high
     - signoff/ramix.toml lists ramix as its one leaf
       (build/layout/ramix.gds, layout/top.py) and the model benches
       cell = ["ramix"]; ramix/model.py reads the flat extraction by its
       flat names, matches every extracted device to the whole mixer's
       schematic flattened with the same names (no counterpart: an error),
       replaces the LO buffers' devices by the fitted pulses at LOPI and
       LONI, takes every wiring C by net pair and runs its transistor
       reference on the flat extraction (design-notes 24); the decks probe
       the core's nets by their flat names (xcore_G); lo_phase_copy and
       source_resistor are planted in the schematic and the layout scripts
       alike (build = "make layout", design-notes 23, 25).
     - tests/test_model.py (tests/cases/model/flat.spice); the whole run
       of ``make test`` on commit 3af7861 (2026-12-24, 33 min on 8 cores; the README names de6b20a, with the same sign-off inputs).
     - Partly fixed: the four model rows met at the four corners on the
       extracted mixer (gain error 0.119 dB worst at tt, P1dB -13.31 dBm
       at ss_cold, IIP3 -3.04 dBm at ss_hot, P1dB agreement 0.34 dB);
       every transistor row met on the whole mixer extracted;
       lo_phase_copy and replica_length caught. source_resistor: its Cs
       array moved south of the top's LO buffers and VSS strap, the patched
       mixer extracts and class_ab_current catches it (1.35 at tt on a
       patched copy, ``signoff sim signoff/ramix.toml class_ab --corner
       tt``; design-notes 25). Open (signoff/pending):
       model_source_referred no longer caught (0.66 to 0.92 dB,
       design-notes 24).
   * - DR-18 the I/Q front end as a bare schematic resonates too high
     - Cex was cut for ~ 0.2 pF of drawn G and RFIN wiring, so the I/Q
       top's loop as a bare schematic resonates at 423 MHz at tt (S11
       -11.8 dB against -25.5 dB extracted) and near 445 MHz at ss_hot and
       ff_cold: with the loop's reactance slope ~ 1.18 ohm/MHz, X(400 MHz)
       ~ -53 ohm, S11 ~ -6.6 dB, gate swing ~ 2 dB down.
     - high
     - Until ramix_iq is drawn, ip/ramix_iq.spice carries the front end's C
       from signoff's extraction of ramix_core as estimated wire loads,
       each with its source beside it: G-SRC 81 fF (the extraction at
       this commit; the review quotes 79 fF), G-VSS 36 fF, RFIN-VSS
       125 fF, RFIN-G 683 fF. When drawn, the front end (mirror, replica,
       gm) becomes one drawn cell that both tops place.
     - benches/iq_s11.sp at the four corners (iq run, row iq_s11):
       f_res_mhz within 382 to 422 MHz, worst_db within 0.5 dB of
       core_s11, gate_swing; the datasheet's I/Q section prints all three.
     - Partly: S11 -20.76, -10.78, -13.51, -13.67 dB (tt, ss_cold,
       ss_hot, ff_cold; row iq_s11 met), within 0.34 dB of core_s11 on the
       extracted core; f_res 397.9, 378.9, 418.5, 418.9 MHz, missed at
       ss_cold by 3 MHz as the extracted core itself (378.6 MHz); gate
       swing 4.02, 3.30, 4.24, 3.78 (CI's iq run of c7ea6a5, 2026-12-25;
       design-notes 28; signoff/pending dr18_iq_f_res). The window is out
       of reach by centring: on each of the nine centrings of design-notes
       22 the corners spread the extracted core's resonance by a ratio of
       1.1054 to 1.1059, the window by 1.1047. Drawn (the front end by
       core.py's own function in ramix_iq_core, design-notes 34; the wire
       loads gone from ip/ramix_iq.spice): S11 -20.45, -10.72, -13.72,
       -13.84 dB, f_res 397.5, 378.6, 418.1, 418.5 MHz, gate swing 3.99,
       3.27, 4.22, 3.76 (drawn iq run; the same within 0.4 MHz and 0.06 dB
       as the schematic with the core's C, and as the extracted core);
       f_res still missed at ss_cold (signoff/pending dr18_iq_f_res).
   * - DR-19 halving CL makes the I/Q followers slew every LO cycle
     - A 25 % IF node takes the whole IQ for a quarter period against an
       IQ/4 mean, so it falls at (3/4) IQ / CL: 77 mV/ns at 1.95 pF, the
       first cut's slope that moved the blocker gain 0.8 to 1.0 dB at
       ff_cold; the sink would need ~ 80 uA into the next stage's 1 pF,
       and four 120 uA followers put the supply near 1.5 mW.
     - high
     - ramix_ifload as it is (2.1 kohm, 3.9 pF: ~ 38 uA of slew into
       1 pF), gain per path ~ 3 dB under ramix's, the IF drop halved
       (IQ/4 of DC a node), four ramix_ifbuf followers at 60 uA.
     - benches/iq_blocker.sp at the four corners and 8 samples at ss_hot
       (iq run, rows iq_blocker_gain_change and
       iq_blocker_gain_change_mismatch), printing fall_rate_ua (worst IF
       fall rate x 1 pF) against sink_ua; benches/iq_power.sp at tt over
       8 samples (row iq_quiescent_power).
     - Partly: blocker gain change 0.065, 0.032, 0.186, 0.072 dB (tt,
       ss_cold, ss_hot, ff_cold), 0.099 to 0.195 dB over 8 samples at
       ss_hot (limit 1 dB, met); quiescent power 0.953 to 1.053 mW over 8
       samples at tt (limit 1.2 mW, met). The fall-rate budget is missed:
       45, 39, 50, 52 uA with the tone alone and 120, 101, 130, 154 uA
       under the blocker against 40 uA, sinks 60.5 to 62.0 uA (CI's iq run
       of c7ea6a5; design-notes 29; signoff/pending dr19_iq_fall_rate).
       Three recorded attempts on scratch copies (make iq-fall-rate,
       doc/iq_fall_rate.md; transistor schematics, runs of e45bcca at tt
       and ff_cold): sinks of 155 uA hold the fall (0.77 to 0.99 of the
       sink), 100 uA do not (1.19, 1.53), and they draw 1.72 and 1.33 mW
       at tt, over 1.2 mW; CL 9.75 pF holds it at tt and ss_hot, not at
       ff_cold (1.10), for a 13.3 dB gain at ss_hot, 5.85 pF nowhere
       (1.37 to 1.76); with the product the fall passes the sinks
       at a -34.0 dBm blocker (tt) and -41.4 dBm (ff_cold), the gain change
       there 0.007 and 0.001 dB, 0.065 and 0.072 dB at -22 dBm. Out of
       reach with ramix's IF loads and followers and the 1.2 mW limit.
       Drawn (drawn iq run): blocker gain change 0.061, 0.014, 0.167,
       0.067 dB, 0.086 to 0.195 dB over 8 samples at ss_hot; quiescent
       power 0.969 to 1.098 mW over 8 samples at tt; fall x 1 pF 42.6,
       36.6, 46.7, 48.9 uA with the tone alone and 113.5, 95.7, 121.7,
       143.5 uA under the blocker against sinks of 60.2 to 60.8 uA (read
       from nominal copies at the run's NB, as device probes vanish on
       extraction).
   * - DR-20 the NAND2 input order gives I and Q different duty
     - With I phases on one NAND input and Q phases on the stacked one in
       every gate, I pulses open through A and close through B and Q
       pulses the reverse; B also charges the stack's inner node (+7 to
       9 % on a ~ 50 ps edge at ss_cold), so I and Q windows differ by 6
       to 10 ps: a systematic 0.07 to 0.11 dB gain error in every sample,
       image rejection capped at 44 to 48 dB.
     - medium
     - ramix_lo25 puts the opening phase on the same input of every gate
       and the closing one on the other: LO0 (LOIP, LOQN), LO90 (LOQP,
       LOIP), LO180 (LOIN, LOQP), LO270 (LOQN, LOIN); the four phases
       identical and placed alike.
     - benches/lo25.sp at the four corners (``make iq-lo25``): the four
       pulse widths at mid-swing, I pulses against Q pulses within 1 ps
       (iq_width_diff_ps), the worst gap between adjacent pulses within
       10 ps (gap_ps); the datasheet's I/Q section prints them at
       ss_cold. The nominal image rejection at ss_cold (iq run, row
       image_rejection).
     - Partly: nominal widths equal to 0.001 ps at every corner, gap
       1.3 to 7.3 ps, image rejection at ss_cold 102.0 dB (``make
       iq-lo25`` and CI's iq run of c7ea6a5). Over 8 mismatch samples I
       against Q differs by up to 4.4 ps (aim 1 ps) and one gap at ss_cold
       reaches 12.1 ps (aim 10 ps; design-notes 27); image rejection over
       mismatch 44.0 dB worst (limit 30 dB, met). Drawn (the lo25 bench on
       the I/Q mixer extracted, ``make iq-budgets``, doc/iq_budgets.md):
       I against Q 0.36 to 0.68 ps, each rising edge 0.24 to 0.69 ps from
       its quarter-period position (budget 2 ps), gap +4.4, +9.4, -1.9,
       +7.3 ps (tt, ss_cold, ss_hot, ff_cold; ``make iq-lo25`` on
       666b24b, the layout of the drawn iq run): the dead time at ss_hot of
       the row "The drawn 25 % generator opens a dead time at ss_hot"
       below (signoff/pending iq_pulse_gap); image rejection 69.1, 68.9,
       69.7, 66.2 dB nominal, 42.6 dB worst over mismatch (drawn iq run;
       73.8, 70.6, 70.9, 71.4 and 39.2 dB on the first drawn iq run).
   * - DR-21 image rejection referred to the RF port folds in the loop's tilt
     - abs(Yd/Pd) over abs(Yi/Pi) carries vgs/vport, which differs at 403
       and 383 MHz: at ss_cold the loop sits at 382 MHz and the image gains
       ~ 1.4 dB (the figure reads low); at ss_hot and ff_cold it sits at
       422 MHz and the figure reads ~ 1.4 dB high, hiding I/Q error.
       Synthetic-tone tests with equal levels cannot see it.
     - low
     - ramix/spectrum.py: image_rejection_db takes each run over its own I
       phasor, IRR = 20 log10(abs(1 + j s Qd/Id) / abs(1 + j s Qi/Ii)),
       which with gain ratio g and phase error phi is 10 log[(1 + 2 g cos
       phi + g^2) / (1 - 2 g cos phi + g^2)]; loop_tilt_db gives the tilt
       apart and port_referred_irr_db the port-referred ratio, a datasheet
       line (I/Q section), not the row.
     - tests/test_spectrum.py: sampled I/Q tones of known g and phi (seven
       pairs, both signs of s, Q negated or conjugated in the image run)
       against the formula; the image 1.4 dB stronger, and weaker, at the
       gate than the desired tone for the same port voltage: the figure
       unchanged, the port-referred figure 1.4 dB lower (higher), the
       tilt 1.4 dB; zero and non-finite phasors raise. benches/irr.sp
       prints irr_db, tilt_db and port_irr_db at the four corners (iq
       run, rows image_rejection and image_rejection_mismatch).
     - Fixed: the pytest cases pass (``make pytest``); CI's iq run of
       c7ea6a5: image rejection 110.4, 102.0, 94.1, 93.4 dB nominal (tt,
       ss_cold, ss_hot, ff_cold), 44.0 to 62.8 dB over mismatch at tt and
       ff_cold; tilt 0.03, 1.58, -1.42, -1.11 dB and the port-referred
       ratio 110.4, 100.5, 95.5, 94.5 dB printed beside it. The row
       combines with the pins' fixed sign (next row). Drawn: tilt 0.06,
       1.58, -1.39, -1.09 dB, port-referred ratio 69.1, 67.3, 71.1,
       67.3 dB beside image rejection 69.1, 68.9, 69.7, 66.2 dB (drawn iq
       run).
   * - The first skew measure of the LO paths read the buffers' duty
     - benches/lobuf.sp took LONI's fall less LOPI's rise on one bench LO
       edge: +37 and -39 ps at tt against the 2 ps budget of the drawn
       mixer, though the two paths are drawn alike.
     - low
     - The skew is each path's input-to-gate delay, N less P, for the same
       edge; the gates' crossing, which each buffer's rise-fall delay
       difference sets, is printed apart (design-notes 23).
     - ``make budgets`` (doc/budgets.md): lobuf at tt and ss_cold on the
       whole mixer extracted.
     - Holds: +0.45 and +0.48 ps at tt, rise and fall, on the LO wiring
       of design-notes 32 (lobuf of ``make budgets`` on 39a26db,
       2026-12-25; -0.95 and -1.15 ps before it).
   * - The image-rejection figure hides a reversed quadrature sense
     - The planted fault iq_q_swapped (LO90 and LO270 exchanged at the I/Q
       top) flips the sign of Q; with s chosen from the desired run the
       figure absorbed it (irr_db 110.41 dB patched and unpatched at tt),
       though a receiver's combiner, built with one sign, would select the
       image (design-notes 30).
     - medium
     - The pins' quadrature convention is fixed and written down
       (ramix/post_iq.py PIN_SIGN, the datasheet's I/Q section): with LOQP
       a quarter period after LOIP, IFOUTQ leads IFOUTI for a tone above
       the LO, Y = I - jQ; the image-rejection row combines with that sign.
     - The fault iq_q_swapped of signoff/ramix_iq.toml (fails
       spec:image_rejection); tests/test_spectrum.py and
       tests/test_post_iq.py (Q inverted reads the figure negated).
     - Fixed: caught by the fault check of CI's iq run of c7ea6a5:
       irr_db -135.4, -115.3, -120.4, -81.7 dB patched (tt, ss_cold,
       ss_hot, ff_cold) against 110.4 to 93.4 dB unpatched. Since the I/Q
       mixer is drawn the patch exchanges LO90 and LO270 in
       ip/ramix_iq.spice and in layout/top_iq.py alike (built by ``make
       iq-netlist``, DRC and LVS pass patched, design-notes 36): caught
       by the drawn iq run, -73.1 to -57.4 dB patched against 66.2 to
       69.7 dB.
   * - The mixer's symbol shadows its subcircuit
     - ip/ramix.sym with no schematic beside it netlists as an empty
       ``.subckt ramix``, which shadows the real one in an integrator's
       deck (found by tests/test_symbol.py on its first run).
     - medium
     - spice_sym_def includes the nine block files found beside the
       symbol (design-notes 21).
     - tests/test_symbol.py (xschem in batch on
       tests/cases/symbol/place_ramix.sch; pytest in ``make test``).
     - Holds: pin order, no missing symbol, no empty subcircuit; the
       test fails with the fix taken out (tried).
   * - The drawn 25 % generator opens a dead time at ss_hot
     - ramix_lo25 extracted (layout/lo25.py, the schematic's sizes) on
       benches/lo25.sp: the worst gap between adjacent pulses is -3.35 ps
       at ss_hot (+1.26 ps on the schematic), all four gates under
       mid-swing for 3.35 ps; +3.56, +6.83, +7.13 ps at tt, ss_cold,
       ff_cold. NY's wiring C (5.25 fF a phase) slows the opening edge
       through the series pair, most at ss_hot (design-notes 33).
     - medium
     - None yet: the drawing keeps the schematic's sizes. The extraction
       widens the gap's corner spread from 5.7 to 10.2 ps, so the output
       pfet alone cannot hold 0 to 10 ps at the four corners (xpi 5.5 um:
       +0.66 ps at ss_hot, +11.31 at ss_cold); the sizes are to be
       re-tuned on the extracted cell, a stronger pair narrows the spread.
     - The lo25 bench at the four corners on a scratch kind models
       configuration listing ramix_lo25 with its layout, beside the same
       with its schematic (design-notes 33).
     - Open: gap -3.35 ps at ss_hot extracted; I against Q within
       0.006 ps and the slowest edge 91.4 ps (ss_cold) hold. On the I/Q
       mixer drawn and extracted: -2.5 ps at ss_hot (+4.3, +8.6, +7.8 at
       tt, ss_cold, ff_cold) on the first drawn layout; -1.9 ps (+4.4,
       +9.4, +7.3) with the sizes re-tuned for the shorter gate lines
       (stack 2.4 um, NAND pfets 4.5 um, inverter pfet 4.2 um; design-notes
       39; doc/iq_budgets.md), signoff/pending iq_pulse_gap; every I/Q row
       is met.
   * - The I/Q core's D carries more wiring C than ramix_core's
     - The drawn I/Q core shares ramix_core's front end so that its C
       comes out the same; on the extraction of ramix_iq_core alone, G,
       RFIN and SRC are within 0.09 fF of ramix_core's, but D has 40.55
       against 35.23 fF (+5.32): four switches hang on D where the pair
       has two (design-notes 35).
     - low
     - None: the front end's share of D (the row's D line, the replica
       column) is the same; the quad's share is its four switches' (D-IF
       1.65 fF a switch against the pair's 1.83). D is the switches'
       common source, a low impedance: 5 fF is a pole near 100 GHz.
     - ``python -m studies.net_caps`` on ``signoff extract`` of
       ramix_iq_core and of ramix_core (front end's nets side by side).
     - Accepted, as drawn (2026-12-25).
   * - The I/Q core's LO gates sit 8.8 um from Mgm's gate poly
     - The plan keeps the four LO lines 10 um from RFIN, G and SRC; the
       quad sits where the pair sat, under the replica, and its gate joins
       (where the lines start) are 8.8 um from the nearest Mgm units' gate
       poly, as the pair's gates were.
     - low
     - None: the lines themselves keep 10.35 um from Cex's SRC plate,
       12.9 um from the SRC wire and 11.5 um from G's wiring; the plan
       puts the quad where the pair is (x = XS, y = YS, D straight down
       the replica column), and 1.2 um further south would part the two
       cores' D columns.
     - Distances from layout/core_iq.py's geometry (design-notes 35); the
       LO leak rows once the I/Q mixer is drawn.
     - Accepted, as drawn (2026-12-25).
   * - The drawn I/Q top's IF lines unshielded in the margin
     - First cut of layout/top_iq.py: the four IF lines alone in the east
       margin, 0.7 um apart, each lane set for equal length: extracted
       IFIP 292.55, IFQP 291.11, IFIN 292.62, IFQN 291.91 fF, a spread of
       1.51 fF against the 0.5 fF budget (IFIP-IFIN 10.5 fF between them,
       the outer lanes 3 fF more to VSS).
     - medium
     - VSS shields in every other lane and channel track, tied to the
       core's VSS; lanes dealt out for the least spread, the rest as a
       dead-end stub on each shorter line's rise (design-notes 36).
     - ``signoff extract signoff/iq_mixer.toml ramix_iq`` summed by
       studies.net_caps; ``make iq-budgets`` (doc/iq_budgets.md).
     - Fixed: IFIP 300.34, IFQP 300.40, IFIN 300.22, IFQN 300.32 fF
       (spread 0.17 fF); gate lines 9.80 to 9.86 fF (spread 0.05 fF)
       with VSS shields, 4.87 to 5.12 fF (spread 0.25 fF, budget 0.5 fF)
       since the shields were taken off for power (design-notes 39;
       doc/iq_budgets.md).
   * - The extracted I/Q mixer's transients take four times the schematic's
     - Magic writes each finger as a device (169 MOS instances against
       ~ 50): iq_downconv at tt 86 s against 21 s on the schematic, and
       the I/Q rows come to ~ 190 core-minutes, past CI's 30 minutes on
       8 cores beside ramix.toml.
     - medium
     - layout/merge_fingers.py merges each set of parallel fingers of
       signoff's extraction into one multi-finger device (widths and
       junctions summed, every wiring C kept; 169 to 44), built by ``make
       iq-netlist`` and given to ramix_iq.toml as the cell's extracted
       netlist; iq_mixer.toml's row stays on the unmerged extraction
       (design-notes 37).
     - tests/test_merge_fingers.py; iq_downconv and irr at tt on both
       netlists; the CI time.
     - Fixed: iq_downconv 30 s, gain 17.0319 against 17.0329 dB; irr 46
       against 170 s, 73.8 against 72.8 dB (phase error -0.011 against
       -0.010 degrees); the first drawn iq run's rows in 54.7
       core-minutes (19.9 min on 3 simulations at once); in CI on a clean
       clone of 6e7c95f, rows 24.7 min and fault 1.9 min on 3 simulations
       at once beside ramix.toml, the whole CI 28.4 min on 8 cores with
       other jobs on the machine; on 38a2aa8 with none, rows 22.3 min,
       fault 2.0 min, the whole CI 26.2 min.
   * - The drawn I/Q mixer's power over its schematic
     - iq_power at tt: 1.0640 mW on the I/Q mixer extracted against
       0.9806 mW on the schematics, +8.5 % against the architecture's
       +5 %.
     - low
     - Cause: the LO path's wiring C switched at 393 MHz, ~ 9 fF a
       phase inside ramix_lo25 (46 uW) and 6.7 fF on each gate line
       (34 uW), against the 49 uW that 5 % allows (design-notes 38).
       Three recorded attempts (design-notes 39): the gate lines without
       VSS shields and half as long, ramix_lo25 under the quad at an
       8.2 um pitch; its output kept off its NAND's output; its sizes
       re-tuned for the lighter load so the pulses keep their budgets.
       The rest is mostly the kit devices' own stripes (NY, the gate
       nets). The specification's 1.2 mW holds.
     - ``make iq-budgets`` (doc/iq_budgets.md); row iq_quiescent_power.
     - Open: 1.0407 mW extracted against 0.9820 mW on the schematics,
       +6.0 % (+8.5 % before; doc/iq_budgets.md on 6864554's layout);
       0.969 to 1.098 mW over 8 samples (drawn iq run);
       signoff/pending iq_power_budget.
   * - DR-22 closing Rb's bypass alone cannot wake the mixer in 1 us
     - (Fourth round, power-down pin.) From sleep about 14 pC must reach
       G, Cc, Ct and Cdec through IREP's 10 uA: 1.4 to 1.7 us of slew.
     - high
     - Planned: a boost of at least 50 uA into extra replica units at the
       same density, opened with the bypass; G and the replica's node
       clamped to VSS while EN is low.
     - The wake-up bench's v(G) at the window's end within 3 mV of
       settled, four corners.
     - Not built: belongs to the power-down pin (EN), not yet drawn.
   * - DR-23 a 1 us gain window cannot date a 1 us wake-up
     - (Fourth round, power-down pin.) A window as long as the wake-up
       averages the whole transient.
     - medium
     - Planned: windows of one or two IF cycles stepped by 50 ns, each
       dated by its end (ramix/spectrum.py).
     - pytest cases on a synthetic tone settling with a known time
       constant and an LO-frequency residue.
     - Not built: belongs to the power-down pin (EN).
   * - DR-24 EN in the 25 % NAND stack slows the opening edge
     - (Fourth round, power-down pin.) A third series device adds 10 to
       17 ps to each pulse's opening edge; the same in ramix_lobuf.
     - high
     - Planned: the signal stacks unchanged; EN low pulls each switch
       gate to VSS and opens one decoupled header on the LO path's supply.
     - The lo25 and lobuf benches at four corners, EN high, within 1 ps
       of the figures before EN (doc/iq_budgets.md and doc/budgets.md
       hold those figures).
     - Not built: belongs to the power-down pin (EN).
   * - DR-25 "EN toggling twice ends settled" cannot fail
     - (Fourth round, power-down pin.) Rb alone settles G in ~ 2.5 us, and
       an RC timer reset through its own resistor keeps charge after a
       short low pulse.
     - medium
     - Planned: the timer's capacitor discharged by a switch while EN is
       low, within a stated minimum low time; the toggle case held to the
       same wake-up limit.
     - The toggle bench at four corners beside the plain wake-up.
     - Not built: belongs to the power-down pin (EN).
   * - DR-26 EN devices inside ramix_core against the unchanged core
     - (Fourth round, power-down pin.) Clamp, bypass and boost on G and
       the replica's node would move ramix_core's GDS and each row's
       figure.
     - medium
     - The I/Q mixer drawn first, with the XOR check (design-notes 34:
       ramix_core's GDS byte for byte the same after the front end became
       one function); EN then changes the shared front end of both tops
       at once, each figure set beside the last CI run before EN.
     - The review table's side-by-side rows after EN lands.
     - Not built: the first half holds (XOR empty, core.toml's area
       28258 um2 and wiring 1629 fF as before); since, the core's IF lines
       drawn as mirror images (design-notes 16) moved its wiring to
       1633 fF, area unchanged (CI's core run of 6e7c95f); EN not yet
       built.
