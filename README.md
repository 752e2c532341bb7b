# ramix

ramix is an open downconversion mixer IP for SKY130 (sky130A). It sits in the
receiver of a body-worn medical sensor patch and converts a 403 MHz carrier
(the MedRadio band, 400 to 406 MHz) from a 50 ohm antenna match to a 10 MHz
differential IF, with a 393 MHz low-side LO. It idles at about 0.7 mW
(quiescent power in the results below; 0.6 mW is the aim, 1.2 mW the
limit) yet keeps its gain under a strong blocker: its transconductor is a common-source
class-AB stage with inductive degeneration, biased by a replica through a
large res_high_po resistor, so a large input rectifies in the square-law
device and raises the current instead of compressing.

Supply 1.62 to 1.98 V, -20 to 85 C. Devices: nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po of the kit. The matching and degeneration
inductors (Lg, Ls, Q = 10) are board parts outside the IP.

## Block diagram

```
 * inside ramix_core, the drawn core (layout/core.py); the whole mixer, the core with
   the LO buffers and the IF followers, is drawn by layout/top.py.  Lg, Ls: board
   parts, lumped, Q = 10.

 RF port (50 ohm) -- Lg -- RFIN -- Cc* ------+
                                             |
 IBIAS -> mirror* -- IREP -> replica* -- Rb* +-- G -- Cex* --+
             |                               |               |
             |                           gate of Mgm*        SRC -- Ls -- ground
             |                               |               |
             |                            Mgm*: drain D, source SRC
             |                               |
             |          LOP, LON -> two inverter chains -> LOPI, LONI
             |                               |
             |                        switch pair* (sources on D)
             |                          |                 |
             |          VDD -- RL*||CL* IFP               IFN RL*||CL* -- VDD
             |                          |                 |
             +-- NB -> sink of each --> SF -> IFOUTP      SF -> IFOUTN -> next stage
                                                                   (1 pF each, 20 kohm across)
```

| Block | File | Ports |
|---|---|---|
| bias mirror | ip/ramix_mirror.spice | IBIAS NB IREP VDD VSS |
| replica bias (Rb, Cdec) | ip/ramix_replica.spice | IREP G VSS |
| class-AB transconductor (Mgm, Cex, Cc) | ip/ramix_gm.spice | RFIN G SRC D VSS |
| switching pair | ip/ramix_switch.spice | D LOPI LONI IFP IFN VSS |
| IF loads | ip/ramix_ifload.spice | IFP IFN VDD |
| LO buffer (x2) | ip/ramix_lobuf.spice | IN OUT VDD VSS |
| IF follower (x2) | ip/ramix_ifbuf.spice | IN OUT NB VDD VSS |
| core | ip/ramix_core.spice | RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS |
| whole mixer | ip/ramix.spice | RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS |

The bench board (benches/board.spice) holds Lg, Ls, the 50 ohm RF source,
the bench LO (complementary CMOS-level pulses, 100 ps edges, 100 ohm), the
10 uA bias reference with 10 Mohm in parallel and the next-stage load.

### I/Q mode (ramix_iq)

The quadrature mode for image rejection (architecture, "I/Q mode (ramix_iq),
beyond the specification"): the same front end feeds a four-phase switching
quad driven by 25 % pulses, so that one switch conducts at a time. It is
drawn: layout/core_iq.py draws ramix_iq_core (the front end by the same
function that draws ramix_core's, the quad in ramix_core's switch pair's
place, the two load pairs), layout/lo25.py the 25 % LO generator and
layout/top_iq.py the I/Q mixer, which places them with four IF followers.
Every I/Q row runs on the I/Q mixer extracted flat from its layout
(signoff's extraction, C only, with each set of parallel fingers merged
into one multi-finger device by layout/merge_fingers.py, design-notes 37);
signoff/iq_mixer.toml judges its DRC, LVS and LEF and its image rejection
on the unmerged extraction.

```
 * shared with ramix, unchanged and drawn alike: mirror, replica, Mgm with Cex and Cc.
   Lg, Ls: board parts.

 RF port -- Lg -- RFIN -- Cc* -- G -- Mgm* (gate), SRC -- Ls -- ground;  IBIAS -> mirror* -> replica* -> Rb* -> G

 LOIP, LOQP, LOIN, LOQN (four 50 % phases, 0/90/180/270 degrees)
      |
   lo25: four NAND2 + inverter phases, opening phase on the same input of each NAND
      LO0 = LOIP.LOQN   LO90 = LOQP.LOIP   LO180 = LOIN.LOQP   LO270 = LOQN.LOIN
      |
   quad: four nfets from Mgm's drain D (one conducts at a time)
      |            |             |             |
     IFIP         IFQP          IFIN          IFQN
      |            |             |             |
   I load pair (RL||CL to VDD)  Q load pair (RL||CL to VDD)
      |            |             |             |
   SF -> IFOUTIP  SF -> IFOUTQP  SF -> IFOUTIN  SF -> IFOUTQN   (four followers, sinks from NB)
```

| Block | File | Ports |
|---|---|---|
| switching quad | ip/ramix_quad.spice | D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS |
| 25 % LO generator | ip/ramix_lo25.spice | LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS |
| I/Q core (mirror, replica, gm, quad, two IF load pairs) | ip/ramix_iq_core.spice | RFIN SRC LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN IBIAS NB VDD VSS |
| I/Q mixer (the core, lo25, four IF followers) | ip/ramix_iq.spice | RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS |

Quadrature convention: with LOQP a quarter period after LOIP, IFOUTQ leads
IFOUTI by 90 degrees for a tone above the LO, so Y = I - jQ selects the
wanted band. Image rejection is that of this combination, the desired tone
(403 MHz) and the image (383 MHz) each in its own run, each run taken over
its own I phasor (design review DR-21; ramix/spectrum.py,
image_rejection_db), so the input loop's tilt between the two frequencies
stays out of it; the port-referred ratio and the tilt are in the datasheet.

## Results

<!-- results: generated by `make readme` (ramix/readme.py); do not edit -->
`signoff run signoff/ramix.toml` (kind models, signoff 1.6c) of 2026-12-25 14:38 UTC on commit 38a2aa8: verdict **OPEN**. Every transistor row simulates the whole mixer extracted flat from its drawn layout (C only): the core, the LO buffers, the IF followers and the wires between them. The model rows are of the system model (model/ramix.va), fitted at each corner within the same run on that extraction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| IF tone frequency, whole circuit on transistors, strongest line 1 to 100 MHz | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met | whole mixer extracted from its layout |
| IF tone frequency, whole circuit on transistors, at every corner | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met | whole mixer extracted from its layout |
| Conversion gain, differential IF voltage over RF port voltage, extracted core | at least 10 | 18.416 | dB | ss_hot | 18.416 | 20.044 | met | whole mixer extracted from its layout |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, magnitude, extracted core | at most 1 | 0.19425 | dB | ss_hot | 0.036312 | 0.19425 | met | whole mixer extracted from its layout |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, magnitude, extracted core, with mismatch | at most 1 | 0.21979 | dB | ss_hot sample 7 | 0.092729 | 0.21979 | met | whole mixer extracted from its layout |
| Transconductor average current at -15 dBm input over quiescent, transistors | at least 1.5 | 2.1291 | x | ss_hot | 2.1291 | 2.4723 | met | whole mixer extracted from its layout |
| Input reflection S11, worst from 400 to 406 MHz, extracted core | at most -8 | -10.643 | dB | ss_cold | -20.453 | -10.643 | met | whole mixer extracted from its layout |
| Transconductor average current at -15 dBm input over quiescent, transistors, with mismatch | at least 1.5 | 2.0646 | x | ss_hot sample 4 | 2.0646 | 2.3402 | met | whole mixer extracted from its layout |
| Quiescent power including LO buffers, transistors, with mismatch | at most 1.2 | 0.72923 | mW | tt sample 4 | 0.63653 | 0.72923 | met | whole mixer extracted from its layout |
| Input 1 dB compression point, model | at least -18 | -13.306 | dBm | ss_cold | -13.306 | -10.481 | met | model |
| Input third-order intercept, tones 1 MHz apart, model | at least -12 | -2.8467 | dBm | ss_hot | -2.8467 | 1.6478 | met | model |
| Model conversion gain against the extracted core, magnitude of the difference | at most 1 | 0.11924 | dB | tt | 0.024907 | 0.11924 | met | model against the transistor circuit, whole mixer extracted from its layout |
| Model input 1 dB compression point against transistors, magnitude of the difference | at most 1.5 | 0.3361 | dB | tt | 0.3361 | 0.3361 | met | model against the transistor circuit, whole mixer extracted from its layout |
| DSB noise figure, an estimate from .noise with the switches held in each state | at most 12 | 10.255 | dB | ss_hot | 7.6532 | 10.255 | met (stretch) | whole mixer extracted from its layout |
| LO power at the RF port, extracted core, with mismatch | at most -55 | -84.372 | dBm | ff_cold sample 4 | -97.428 | -84.372 | met (stretch) | whole mixer extracted from its layout |

`signoff run signoff/core.toml` (kind analog, signoff 1.6c) of 2026-12-25 14:13 UTC on commit 38a2aa8: verdict **PASS**. Drawn core: 28258 um2 (ramix_core.area_um2), extracted wiring 1633 fF (ramix_core.wiring_fF); DRC (KLayout, Magic) and LVS in that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Input reflection S11, worst from 400 to 406 MHz, extracted core alone on the bench board, each switch state held | at most -8 | -10.643 | dB | ss_cold | -20.453 | -10.643 | met | extracted core alone |

`signoff run signoff/mixer.toml` (kind analog, signoff 1.6c) of 2026-12-25 14:15 UTC on commit 38a2aa8: verdict **PASS**. Drawn mixer (layout/top.py): 34602 um2 (ramix.area_um2), extracted wiring 1755 fF (ramix.wiring_fF); DRC (KLayout, Magic), LVS and the LEF check in that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Conversion gain, differential IF voltage over RF port voltage, whole mixer drawn and extracted, -40 dBm at 403 MHz | at least 10 | 18.416 | dB | ss_hot | 18.416 | 20.044 | met | whole mixer extracted from its layout, alone |

`signoff run signoff/ramix_iq.toml` (kind models, signoff 1.6c) of 2026-12-25 14:37 UTC on commit 38a2aa8: verdict **PASS**. The I/Q mode (ramix_iq), drawn (layout/top_iq.py): every row simulates the I/Q mixer extracted flat from its layout (C only): its core (the front end as ramix_core draws it, the switching quad, two IF load pairs), the 25 % LO gates, the four IF followers and the wires between them, as signoff's extraction with its parallel fingers merged (build/layout/ramix_iq.merged.spice, layout/merge_fingers.py); its rows are the project's own (signoff/ramix_iq.limits.toml, not locked).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| I path IF tone frequency, strongest line 1 to 100 MHz, I/Q mixer extracted from its layout | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met | I/Q mixer extracted from its layout, fingers merged |
| Q path IF tone frequency, strongest line 1 to 100 MHz, I/Q mixer extracted from its layout | at least 9.9, at most 10.1 | 10 | MHz | tt | 10 | 10 | met | I/Q mixer extracted from its layout, fingers merged |
| I path conversion gain, differential IF voltage over RF port voltage, I/Q mixer extracted from its layout | at least 10 | 15.504 | dB | ss_hot | 15.504 | 17.039 | met | I/Q mixer extracted from its layout, fingers merged |
| Q path conversion gain, differential IF voltage over RF port voltage, I/Q mixer extracted from its layout | at least 10 | 15.505 | dB | ss_hot | 15.505 | 17.04 | met | I/Q mixer extracted from its layout, fingers merged |
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, I/Q mixer extracted from its layout | at least 30 | 66.205 | dB | ff_cold | 66.205 | 69.749 | met | I/Q mixer extracted from its layout, fingers merged |
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, I/Q mixer extracted from its layout, with mismatch | at least 30 | 42.629 | dB | ff_cold sample 8 | 42.629 | 69.921 | met | I/Q mixer extracted from its layout, fingers merged |
| Quiescent power including the 25 % LO gates and four followers, I/Q mixer extracted from its layout, with mismatch | at most 1.2 | 1.0978 | mW | tt sample 4 | 0.96924 | 1.0978 | met | I/Q mixer extracted from its layout, fingers merged |
| Input reflection S11, worst from 400 to 406 MHz over the four held switch states, I/Q mixer extracted from its layout | at most -8 | -10.719 | dB | ss_cold | -20.446 | -10.719 | met | I/Q mixer extracted from its layout, fingers merged |
| Transconductor average current at -15 dBm input over quiescent, I/Q mixer extracted from its layout | at least 1.5 | 2.0766 | x | ss_hot | 2.0766 | 2.5296 | met | I/Q mixer extracted from its layout, fingers merged |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, I/Q mixer extracted from its layout | at most 1 | 0.16661 | dB | ss_hot | 0.013631 | 0.16661 | met | I/Q mixer extracted from its layout, fingers merged |
| Change of the desired tone's gain with a -22 dBm blocker 10 MHz above the carrier, larger of I and Q, magnitude, I/Q mixer extracted from its layout, with mismatch | at most 1 | 0.19532 | dB | ss_hot sample 4 | 0.085709 | 0.19532 | met | I/Q mixer extracted from its layout, fingers merged |

`signoff run signoff/iq_mixer.toml` (kind analog, signoff 1.6c) of 2026-12-25 14:20 UTC on commit 38a2aa8: verdict **PASS**. Drawn I/Q mixer (layout/top_iq.py): 40578 um2 (ramix_iq.area_um2), extracted wiring 2628 fF (ramix_iq.wiring_fF); DRC (KLayout, Magic), LVS and the LEF check in that run; its row runs on signoff's own extraction (every finger a device) and is the project's own (signoff/iq_mixer.limits.toml, not locked).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | From |
|---|---|---|---|---|---|---|---|---|
| Image rejection, 403 MHz desired against 383 MHz image, ideal I + jQ combination, I/Q mixer drawn and extracted, nominal | at least 40 | 66.64 | dB | ff_cold | 66.64 | 78.65 | met | I/Q mixer extracted from its layout, alone |
<!-- results end -->

![ramix as drawn](doc/ramix_layout.png)

The whole mixer as drawn (doc/ramix_layout.png, `make layout-plot` from the
GDS that `make layout` builds; its area is the mixer run's ramix.area_um2
above): the core at the origin; the two LO buffers under the switch pair,
mirrored about its axis, each output led to its gate pin by an L of the
same length; the two IF followers east of the IF pins, mirrored about the IF
axis, NB split at that axis into two equal branches; LOP and LON enter at
the south edge, IFOUTP and IFOUTN leave at the east edge, RFIN and SRC at
the west edge, IBIAS at the north edge, VDD (metal4) and VSS (metal3) reach
the south edge. The views an integrator places: build/layout/ramix.gds and
build/layout/ramix.lef (Magic's `lef write` from that GDS, each pin with its
DIRECTION and USE: VDD POWER, VSS GROUND, the rest ANALOG), both built by
`make layout`; ip/ramix.sym, the xschem symbol (pins in the order of
`.subckt ramix`); ip/ramix.spice and its blocks; the system model's
standalone decks (model/views). doc/budgets.md (`make budgets`) holds the
drawn mixer against the architecture's budgets: area, LO edges and skew at
the switch gates, quiescent power against the schematic, LO power at the RF
port, gain at the band's edges.

![ramix_core as drawn](doc/core_layout.png)

The drawn core (doc/core_layout.png): Mgm's 20 units and the replica's unit in one row with
the replica at the centre and a dummy at each end; the switch pair
interdigitated about D; the IF loads side by side between dummies; Cc as
nine 28.7 um MIM units with its bottom plate on RFIN, Cex with its bottom
plate on SRC, each IF shunt as four 21.9 um units with its bottom plate on
the IF node. RFIN and SRC on the west side, LOPI and LONI on the south, IFP
and IFN on the east, VDD, VSS, IBIAS and NB on the north. Its area is the
core run's ramix_core.area_um2 above.

![ramix_iq as drawn](doc/ramix_iq_layout.png)

The I/Q mixer as drawn (doc/ramix_iq_layout.png; its area is the I/Q mixer
run's ramix_iq.area_um2 above): ramix_iq_core at the origin, its front end
the same geometry as ramix_core's (one drawing function; a KLayout XOR of
ramix_core's GDS before and after the change is empty, design-notes 34),
the quad in one diffusion under the replica (IFIP, IFQP, IFIN, IFQN
switches west to east, a dummy finger at each end), its four gate lines of
one length (14.1 um, unshielded: design-notes 39) down to the LO pins at an
8.2 um pitch, and its four IF lines in one shielded bundle to a channel
between the I and Q load pairs (design-notes 35); ramix_lo25 under the quad,
inside the core's frame (doc/lo25_layout.png: one phase drawn once and
placed four times, the bench phases on buses of one length), each output
straight up to its pin;
the four followers in the core's north-east corner as two mirrored pairs
(P over N, I beside Q), the IF lines led to them up the east margin
between VSS shields, each line's lane dealt for the least spread and the
rest as a balancing stub (design-notes 36). LOIP, LOQP, LOIN, LOQN, VDD and
VSS at the south edge, RFIN and SRC at the west edge, IBIAS and the four IF
outputs at the north edge. The views an integrator places: build/layout/
ramix_iq.gds and build/layout/ramix_iq.lef (each pin with its DIRECTION and
USE, as ramix's), ip/ramix_iq.sym and ip/ramix_iq.spice with its blocks.
doc/iq_budgets.md (`make iq-budgets`) holds the drawn I/Q mixer against the
architecture's budgets (area, the pulses' edges against their quarter-period
positions, the gate and IF lines' C, image rejection, power against the
schematic, S11 and the loop's resonance), doc/iq_skew.md (`make iq-skew`)
the image rejection against a skew or a duty error of the integrator's Q
phases.

## The system model

model/ramix.va (Verilog-A, compiled by OpenVAF with `make model` into
build/model/ramix.osdi) is one bulk-referenced EKV device equation that
stands for every MOS device of the mixer. ramix/model.py fits it at each
corner, inside the sign-off run, from the kit: one unit of each device kind
of the schematic swept in DC (VSB stepped for the switch pair and the IF
followers), gm/ID at each kind's operating point held as a constraint. The
network around the devices is the whole mixer's flat extraction (ramix, the
one leaf of signoff/ramix.toml). Each extracted device is matched by its
gate, bulk and channel nets to its device in the whole mixer's schematic,
flattened with the extraction's names (xcore_g, xcore_xmir_pd), which gives
its kind and role; an extracted device with no counterpart stops the run.
Every MIM and res_high_po becomes an ideal C or R valued at the corner,
every wiring capacitor is copied by net pair, and the LO buffers' devices
give way to pulse sources at LOPI and LONI with the edges that the
extracted buffers show in the same run. The fit writes a parameter file per
corner, which runs with ngspice and the OSDI alone, without the kit:
model/views holds each corner's file and a standalone deck of the mixer on
its bench board, the view an integrator takes (generated by `make
model-sweeps`, with the record doc/model_sweeps.md). The model carries the
compression and two-tone rows (input_p1db, iip3) and is held to the
transistor circuit, the whole mixer extracted: conversion gain at every
corner (model_gain_agreement) and the compression point at tt
(model_p1db_agreement).

Rows not met, and parts not built yet, are listed in signoff/pending, which
CI prints after the sign-off. Longer records, made by make targets and
committed with the figures they found, failures too: the crossings of
corners beyond the four locked ones and the blocker's second-order product
over mismatch (`make crossings`, `make im2-study`, doc/crossings.md); the
power sweep and input 1 dB compression point at tt and ss_cold (`make p1db`,
doc/p1db.md); the blocker sweep at tt and ff_cold (`make blocker-sweep`,
doc/blocker_sweep.md), both on the whole mixer extracted; the match and gain with
the MIM plates' overlap taken out of the extractions of the core and of
the whole mixer (`make mim-check`, doc/mim_check.md, design review DR-16);
the I/Q IF nodes' fall rate against the followers' sinks, three attempts on
scratch copies (`make iq-fall-rate`, doc/iq_fall_rate.md, DR-19).
The datasheet, doc/datasheet.md with
its plots in doc/datasheet/, is generated by `make datasheet` from the last
whole runs, each figure marked model or extracted mixer (the whole mixer
extracted flat from its layout), with the drawn mixer's layout, the pins of
its LEF and the views an integrator takes. The design
review's findings, with the test or run that covers each and its state, are
in doc/design_review.rst; design failures met, with cause and fix, in
doc/design-notes.md.

## Set-up and use

Needs, on the machine: ngspice, Magic (the kit's device generators), netgen
and KLayout (signoff's LVS and DRC), OpenVAF (it compiles the Verilog-A
model), xschem (the symbol's test), the sky130A kit under PDK_ROOT
(default /opt/pdk), python3 with venv, make, and **signoff**, the project's sign-off
tool, which judges every row of the specification. Its last line is the
verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all
that failed is on the pending list).

    make          # the main job: downconversion at typical, prints the IF tone and the gain
    make test     # gm/ID tables, the drawn cells, the compiled model, then pytest beside the whole sign-off of the five configurations, then signoff/pending

Both set up the Python environment (.venv, from requirements.txt) first. CI
runs `.ci/run`, which installs ngspice, make, netgen (Debian's netgen-lvs),
KLayout and xschem from Debian when missing, fails when Magic, OpenVAF, signoff or the
kit is missing, and calls `make test`.

Other targets: `make tables` (gm/ID tables into build/gmid), `make mgm` (the
transconductor's class-AB ratio and gate-referred IIP3 from the kit's DC
curves, per corner), `make size` (the sizing figures the block comments
cite), `make lobuf` (LO edges at the switch gates, DR-7), `make model` (the
compiled system model), `make layout`
(build/layout/ramix_core.gds, ramix_lobuf.gds, ramix_ifbuf.gds and the
whole mixer, ramix.gds with its LEF ramix.lef; ramix_iq_core.gds,
ramix_lo25.gds and the I/Q mixer, ramix_iq.gds with its LEF ramix_iq.lef),
`make iq-netlist` (signoff's extraction of the I/Q mixer and the same with
its parallel fingers merged, build/layout/ramix_iq.merged.spice, which
signoff/ramix_iq.toml simulates), `make iq` (the I/Q mode's downconversion
at typical on the drawn I/Q mixer), `make layout-plot` (doc/core_layout.png, doc/iq_core_layout.png,
doc/ramix_layout.png, doc/lo25_layout.png, doc/ramix_iq_layout.png),
`make budgets` (doc/budgets.md: the drawn mixer against the architecture's
budgets; after `make test`), `make iq-budgets` (doc/iq_budgets.md, the
same for the drawn I/Q mixer; after `make test`), `make iq-skew`
(doc/iq_skew.md), `make iq-lo25` (the 25 % pulses at the four corners),
`make p1db`,
`make blocker-sweep`, `make crossings`, `make im2-study`, `make mim-check`,
`make iq-fall-rate`, `make model-sweeps` (the system model at the four corners, its standalone
decks model/views/ramix_model_CORNER.sp and doc/model_sweeps.md), `make readme`
(this page's results tables from the latest whole runs), `make datasheet`
(doc/datasheet.md and its plots from the latest whole runs of the
configurations, the model benches' sweeps, `make blocker-sweep`, the LEF
and the layout plots). While
designing, one bench at one corner:
`signoff sim signoff/ramix.toml BENCH --corner tt`.

## Layout of the project

- ip/: one block a file, hand-written SPICE subcircuits, the reason for each
  size beside the device.
- benches/: plain ngspice decks, one per figure group; board.spice (the
  board's parts and the bench sources) and harness.spice (what every deck
  shares around the IP: supply, bench LO, one mixer on its bench).
- layout/: core.py, the drawn core (gdstk, placing and wiring the kit's
  Magic-generated device cells); lobuf.py and ifbuf.py, the LO buffer and
  the IF follower drawn as cells the same way (shared helpers in cells.py);
  top.py, the whole mixer: places the core, the two LO buffers and the two
  IF followers, wires them, and has Magic write its LEF through lef.py
  (each pin's direction and use, from its table of the top's ports);
  core_iq.py (the I/Q core: the front end by core.py's own function, the
  quad, two load pairs), lo25.py (the 25 % LO generator) and top_iq.py (the
  I/Q mixer, its LEF through lef.py); merge_fingers.py (the I/Q mixer's
  extraction with its parallel fingers merged, the netlist of
  signoff/ramix_iq.toml; `make iq-netlist`).
- model/: ramix.va, the system model's device equation (Verilog-A).
- crossings/: the configuration of the crossings of corners (outside CI).
- ramix/: Python product code: gmid.py (gm/ID tables and sizing),
  spectrum.py (tone fits, FFT lines, power), post.py (the benches' figures),
  noise.py (the noise estimate), sweep.py (the power and blocker sweeps),
  model.py (the system model's fit, netlist and benches), model_views.py
  (its standalone views and sweep record), layout_plot.py, readme.py (the
  results tables above), datasheet.py (the generated datasheet; its I/Q
  section datasheet_iq.py; runs.py, a sign-off run as both read it).
- studies/: one-off studies and own checks, outside CI and the product
  package: crossings.py (the crossings record, `make crossings`),
  im2_study.py (the blocker's second-order product by device group,
  `make im2-study`), mim_check.py (DR-16's own check of the extraction,
  `make mim-check`), budgets.py (the drawn mixer's budgets, `make budgets`),
  iq_fall_rate.py (DR-19's fall rate on the I/Q mode, `make iq-fall-rate`),
  iq_budgets.py (the drawn I/Q mixer's budgets and its LO-error record,
  `make iq-budgets`, `make iq-skew`), net_caps.py (an extraction's net C),
  gds_xor.py (a KLayout XOR of two GDS files, design-notes 34).
- signoff/: ramix.toml (kind models: every row, on the whole mixer
  extracted flat from its layout, ramix its one leaf), core.toml (kind
  analog: the drawn core's DRC, LVS and its one row), mixer.toml (kind
  analog: the whole mixer drawn, its DRC, LVS, LEF and its one row
  mixer_gain), their locked limits (equal copies); ramix_iq.toml (kind
  models: the I/Q rows on the drawn I/Q mixer extracted) and iq_mixer.toml
  (kind analog: the drawn I/Q mixer's DRC, LVS, LEF and its one row,
  image rejection), each with the project's own unlocked limits; pending.
- ip/ramix.sym and ip/ramix_iq.sym: the xschem symbols of the whole mixer
  and of the I/Q mixer, pins in the order of their `.subckt`; each
  spice_sym_def includes the block files found beside it
  (tests/test_symbol.py netlists a schematic that places each).
- tests/: pytest cases (cases/ holds inputs the project writes, fixtures/
  files from elsewhere, faults/ the planted faults).
- doc/: design-notes.md (design failures met, with cause and fix),
  design_review.rst (the one review table), the generated records
  (crossings.md, p1db.md, blocker_sweep.md, mim_check.md, model_sweeps.md,
  budgets.md, iq_budgets.md, iq_skew.md, iq_fall_rate.md), the generated
  datasheet (datasheet.md, datasheet/), the layout plots core_layout.png,
  iq_core_layout.png, ramix_layout.png, lo25_layout.png and
  ramix_iq_layout.png (`make layout-plot`).
