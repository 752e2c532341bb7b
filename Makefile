# ramix: set-up, the main job, the tests and the sign-off.
#   make        the downconversion at typical: the whole mixer on transistors,
#               -40 dBm at 403 MHz, LO 393 MHz; prints the IF tone and the gain
#   make test   everything from source, pytest, then the whole sign-off on
#               each configuration in signoff/, then signoff/pending
# Needs ngspice and signoff on PATH, the sky130A kit under PDK_ROOT, python3.

PYTHON_BASE ?= python3
VENV   := .venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all downconv venv tables mgm size pytest lobuf p1db blocker-sweep layout iq-netlist layout-plot model model-sweeps iq signoff signoff-drawn test test-drawn pending readme datasheet clean crossings im2-study mim-check budgets iq-fall-rate iq-skew iq-budgets

all: downconv

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/.done

# the main job: downconversion at typical (the whole mixer on transistors,
# the core extracted from its layout)
downconv: venv layout
	signoff sim signoff/ramix.toml downconv --corner tt

# gm/ID tables from the kit at each locked corner (build/gmid, generated)
tables: venv
	$(PYTHON) -m ramix.gmid tables

# the transconductor's class-AB ratio and gate-referred IIP3 (DR-2, DR-8)
mgm: tables
	$(PYTHON) -m ramix.gmid mgm

size: tables
	$(PYTHON) -m ramix.gmid size

pytest: venv model
	$(PYTHON) -m pytest -q tests

# the drawn core: device cells from the kit's Magic generators, placed and
# wired by layout/core.py (gdstk) into build/layout/ramix_core.gds; the I/Q
# mode's core (the same front end, the switching quad, two load pairs) by
# layout/core_iq.py into build/layout/ramix_iq_core.gds; the LO
# buffer and the IF follower by layout/lobuf.py and layout/ifbuf.py (shared
# helpers in layout/cells.py) into build/layout/ramix_lobuf.gds and
# build/layout/ramix_ifbuf.gds; the whole mixer by layout/top.py, which
# places the three and wires them (build/layout/ramix.gds) and has Magic
# write its LEF (build/layout/ramix.lef; layout/lef.py gives each pin its
# DIRECTION and USE first, tests/test_lef.py checks them); the I/Q mode's
# 25 % LO generator by layout/lo25.py (build/layout/ramix_lo25.gds), and
# the I/Q mixer by layout/top_iq.py, which places the I/Q core, the
# generator and four followers and wires them (build/layout/ramix_iq.gds)
# and has Magic write its LEF (build/layout/ramix_iq.lef, by layout/lef.py
# as ramix's); then signoff's extraction of the I/Q mixer (Magic, flat, C
# only: build/layout/extracted/ramix_iq.spice) with its parallel fingers
# merged by layout/merge_fingers.py (build/layout/ramix_iq.merged.spice,
# the netlist that signoff/ramix_iq.toml simulates)
layout: venv
	$(PYTHON) layout/core.py build/layout
	$(PYTHON) layout/core_iq.py build/layout
	$(PYTHON) layout/lobuf.py build/layout
	$(PYTHON) layout/ifbuf.py build/layout
	$(PYTHON) layout/top.py build/layout
	$(PYTHON) layout/lo25.py build/layout
	$(PYTHON) layout/top_iq.py build/layout

# the netlist that signoff/ramix_iq.toml simulates: signoff's extraction of
# the drawn I/Q mixer (Magic, flat, C only; it runs LVS first and stops on
# a mismatch) into build/layout/extracted/ramix_iq.spice, its parallel
# fingers merged by layout/merge_fingers.py into
# build/layout/ramix_iq.merged.spice (design-notes 37). Apart from `layout`,
# so that a planted layout fault of another configuration still builds
iq-netlist: venv layout
	signoff extract signoff/iq_mixer.toml ramix_iq --to build/layout/extracted
	$(PYTHON) layout/merge_fingers.py build/layout/extracted/ramix_iq.spice build/layout/ramix_iq.merged.spice

# plots of the drawn core, the I/Q mode's drawn core, the whole mixer, the
# 25 % LO generator and the I/Q mixer from the built GDS,
# doc/core_layout.png, doc/iq_core_layout.png, doc/ramix_layout.png,
# doc/lo25_layout.png and doc/ramix_iq_layout.png (generated)
layout-plot: layout
	$(PYTHON) -m ramix.layout_plot build/layout/ramix_core.gds doc/core_layout.png
	$(PYTHON) -m ramix.layout_plot build/layout/ramix_iq_core.gds doc/iq_core_layout.png
	$(PYTHON) -m ramix.layout_plot build/layout/ramix.gds doc/ramix_layout.png
	$(PYTHON) -m ramix.layout_plot build/layout/ramix_lo25.gds doc/lo25_layout.png
	$(PYTHON) -m ramix.layout_plot build/layout/ramix_iq.gds doc/ramix_iq_layout.png

# the system model: model/ramix.va compiled by OpenVAF into
# build/model/ramix.osdi (the model and model_p1db benches load it; always
# rebuilt, it takes a fraction of a second)
model:
	mkdir -p build/model
	openvaf model/ramix.va -o build/model/ramix.osdi

# the whole sign-off, each configuration in signoff/. The layout and the
# system model are built first (every configuration but the models' own
# benches simulates a drawn layout extracted, and the system model's
# benches load the compiled model); then ramix_iq.toml (the I/Q mixer
# extracted) runs in the background on IQ_J simulations at once, filling the
# cores that the other steps leave idle, beside the drawn configurations;
# its report is printed after theirs. Every run is whole, and any failing
# run fails the target.
IQ_J ?= 3
IQ_LOG := build/signoff_ramix_iq.log
# $(call WITH_IQ,TARGETS,AFTER): ramix_iq.toml's whole run in the background,
# `make TARGETS` meanwhile, then its report, then the command AFTER
define WITH_IQ
st=0; \
signoff run signoff/ramix_iq.toml -j $(IQ_J) > $(IQ_LOG) 2>&1 & iq=$$!; \
$(MAKE) $(1) || st=1; \
wait $$iq || st=1; \
echo "== signoff run signoff/ramix_iq.toml -j $(IQ_J) (beside the steps above)"; \
cat $(IQ_LOG); \
$(2); exit $$st
endef
signoff: venv layout iq-netlist model
	@mkdir -p build
	$(call WITH_IQ,-o layout -o model signoff-drawn,true)

# the configurations on the drawn layouts besides ramix_iq.toml: ramix.toml,
# and beside it core.toml, mixer.toml and iq_mixer.toml in turn (short
# runs, their reports printed after ramix's); each run whole, any failing
# run fails the target
signoff-drawn: venv layout model
	@mkdir -p build
	st=0; \
	( s=0; signoff run signoff/core.toml || s=1; signoff run signoff/mixer.toml || s=1; \
	  signoff run signoff/iq_mixer.toml || s=1; exit $$s ) > build/signoff_core_mixer.log 2>&1 & cm=$$!; \
	signoff run signoff/ramix.toml || st=1; \
	wait $$cm || st=1; \
	echo "== signoff run signoff/core.toml, signoff/mixer.toml, signoff/iq_mixer.toml (beside ramix.toml)"; \
	cat build/signoff_core_mixer.log; exit $$st

# the I/Q mode's downconversion at typical (the I/Q mixer extracted from
# its layout): -40 dBm at 403 MHz, four-phase LO at 393 MHz; prints each
# path's IF tone and gain
iq: venv iq-netlist
	signoff sim signoff/ramix_iq.toml iq_downconv --corner tt

pending:
	@echo "== signoff/pending: rows, cells and faults not met or not built yet"
	@cat signoff/pending

# LO edge at the switch gate and the LO buffers' current (DR-7): no row uses
# this bench, so the whole sign-off does not run it; recorded here
lobuf: venv layout
	signoff sim signoff/ramix.toml lobuf --corner ss_cold,tt

# transistor power sweep at tt and ss_cold (the whole mixer extracted),
# input 1 dB compression point, recorded in
# doc/p1db.md (generated) (DR-4, DR-6, DR-10)
# SIM_J: parallel simulations of p1db and blocker-sweep
SIM_J ?= 2
P1DB_LEVELS ?= -40,-30,-24,-21,-19,-17,-15,-13,-11
p1db: venv layout
	signoff sim signoff/ramix.toml p1db --corner ss_cold,tt --at prf=$(P1DB_LEVELS) -j $(SIM_J)
	$(PYTHON) -m ramix.sweep p1db

# blocker sweep at tt and ff_cold (the whole mixer extracted): the change
# of the desired gain against the
# blocker's level, recorded in doc/blocker_sweep.md (generated) (DR-2).
# --samples 0: the nominal circuit only (the bench's mismatch row would run
# 8 samples at each corner and level)
blocker-sweep: venv layout
	signoff sim signoff/ramix.toml blocker --corner tt,ff_cold --at pblk=-28,-25,-22 --samples 0 -j $(SIM_J)
	$(PYTHON) -m ramix.sweep blocker

# The system model at the four locked corners and its integrator's view,
# outside CI: the model bench at each corner and the model_p1db bench at
# ss_cold (model P1dB against the transistor sweep there, DR-10) into
# build/model_sweeps, then ramix/model_views.py: the standalone decks
# model/views/ramix_model_CORNER.sp with their parameter files (generated),
# each run without the kit and its gain checked against the bench's, a
# two-tone sweep (-40 to -15 dBm a tone) with them, and the record
# doc/model_sweeps.md (generated). Two ngspice runs at once (RAMIX_JOBS);
# about 20 minutes. The record is written first, failures too; a failed or
# missing run then fails the target.
SWEEPS_OUT := build/model_sweeps
model-sweeps: venv layout model
	st=0; \
	RAMIX_JOBS=2 signoff sim signoff/ramix.toml model --corner tt,ss_cold,ss_hot,ff_cold --out $(SWEEPS_OUT)/model -j 1 || st=1; \
	RAMIX_JOBS=2 signoff sim signoff/ramix.toml model_p1db --corner ss_cold --out $(SWEEPS_OUT)/model_p1db -j 1 || st=1; \
	$(PYTHON) -m ramix.model_views || st=1; \
	exit $$st

# the README's test command: build from source, test, sign off, print
# pending. The builds come first (gm/ID tables, the layouts, the model);
# then ramix_iq.toml's whole run starts and runs beside every other step (as
# in the signoff target); the rest runs in order.
test: venv
	@mkdir -p build
	$(MAKE) tables mgm layout iq-netlist model
	$(call WITH_IQ,-o layout -o model test-drawn,$(MAKE) pending)

# make test's steps beside ramix_iq's run: pytest and the lobuf record
# beside the drawn configurations' sign-off (-o: the layout and the model
# are built once, before both)
test-drawn: venv layout model
	@mkdir -p build
	st=0; \
	$(MAKE) -o layout -o model pytest lobuf > build/test_pytest_lobuf.log 2>&1 & py=$$!; \
	$(MAKE) -o layout -o model signoff-drawn || st=1; \
	wait $$py || st=1; \
	echo "== make pytest lobuf (beside the sign-off above)"; \
	cat build/test_pytest_lobuf.log; exit $$st

clean:
	rm -rf build

# README's results table from the latest whole sign-off run (generated)
readme: venv
	$(PYTHON) -m ramix.readme

# The datasheet, doc/datasheet.md and its plots in doc/datasheet/ (generated,
# ramix/datasheet.py): from the last whole runs of the three configurations
# in build/signoff (make test), the model benches' sweeps in them, the runs
# of make blocker-sweep, the whole mixer's LEF and GDS that the mixer run
# checked (make layout) and doc/ramix_layout.png and doc/core_layout.png
# (make layout-plot). Simulates nothing; fails naming any file, section or
# figure that is missing. Its I/Q section (ramix/datasheet_iq.py) reads the
# whole runs of signoff/ramix_iq.toml and signoff/iq_mixer.toml, make
# iq-lo25's and make iq-skew's runs, build/layout/ramix_iq.lef and
# doc/ramix_iq_layout.png; a run that is not there, or a figure missing in
# one, reads "missing" with the command that makes it.
# Both read a run through ramix/runs.py; only datasheet.py imports the
# I/Q section.
datasheet: venv
	$(PYTHON) -m ramix.datasheet

# The I/Q mode's 25 % LO pulses at the switch gates (bench lo25 of
# signoff/ramix_iq.toml, no row: the I/Q mixer extracted, RF off) at the
# four corners, outside CI, into build/signoff/ramix_iq.sim.lo25; made.txt
# there records the commit and date, which the datasheet's I/Q section
# names beside the four corners' figures.
.PHONY: iq-lo25
iq-lo25: venv iq-netlist
	signoff sim signoff/ramix_iq.toml lo25 --corner tt,ss_cold,ss_hot,ff_cold -j $(SIM_J)
	$(PYTHON) -c 'import sys; from ramix.sweep import record_run; record_run(sys.argv[1])' build/signoff/ramix_iq.sim.lo25

# Crossings of corners beyond the four locked ones (crossings/crossings.toml,
# outside CI): each block's shortest bench at every corner of it, the
# blocker's second-order product over 8 mismatch samples at tt and ss_hot;
# doc/crossings.md (generated). 26 minutes on 4 cores with the drawn core
# (while `make im2-study` ran on 2 more). Fails when a figure is missing or
# misses a specification limit (the record is written first).
CROSS_CONFIG := crossings/crossings.toml
CROSS_J ?= 4
crossings: venv layout
	$(PYTHON) -m studies.crossings run build/crossings -- signoff sim $(CROSS_CONFIG) power lobuf s11 class_ab downconv --corner $$($(PYTHON) -m studies.crossings corners) --samples 0 --out build/crossings -j $(CROSS_J)
	$(PYTHON) -m studies.crossings run build/crossings_im2 -- signoff sim $(CROSS_CONFIG) blocker --corner tt,ss_hot --samples 8 --out build/crossings_im2 -j $(CROSS_J)
	$(PYTHON) -m studies.crossings

# Study, not product: the blocker's second-order product with the mismatch of
# one group (IF loads, switch pair, LO buffers, followers) taken away at a
# time, same seeds, on the leaf blocks' transistor schematics
# (studies/im2_study.py; build/im2_study). Six variants of 8 samples: about
# half an hour on 2 cores at tt. Then
# `python -m studies.crossings` adds it to doc/crossings.md.
IM2_CORNERS ?= tt
im2-study: venv
	$(PYTHON) -m studies.im2_study --corner $(IM2_CORNERS) -j 2
	$(PYTHON) -m studies.crossings

# Design review DR-16's own check (outside CI, studies/mim_check.py): the MIM
# top plates' metal4-over-metal3 overlap taken out of signoff's extractions
# of the core (core_s11) and of the whole mixer, flat (downconv); both benches
# at the four corners on both netlists, the corrected ones through a scratch
# configuration in build/mim_check (not committed); doc/mim_check.md
# (generated). Fails when S11 misses -8 dB on
# either netlist, a figure is missing or a Cw would go negative. MIM_J:
# parallel simulations.
MIM_J ?= 2
mim-check: venv layout
	MIM_J=$(MIM_J) $(PYTHON) -m studies.mim_check

# The drawn mixer against the architecture's budgets (outside CI,
# studies/budgets.py): lobuf (ss_cold, tt), power and band_edges (tt) on the
# whole mixer extracted and, for comparison, on its schematics; then
# doc/budgets.md (generated) from those runs, the LEF and the last whole run
# of signoff/ramix.toml (LO power at the RF port over mismatch), so run it
# after `make test`. Fails when a run, figure or file is missing.
budgets: venv layout
	$(PYTHON) -m studies.budgets run
	$(PYTHON) -m studies.budgets

# Design review DR-19's fall rate on the I/Q mode (outside CI,
# studies/iq_fall_rate.py), a study, not the product: three attempts at the
# IF nodes' fall x 1 pF against the followers' sinks, at tt and ff_cold,
# nominal: sinks at 100 and 155 uA, CL at 1.5 and 2.5 x 3.9 pF (ss_hot too)
# (scratch copies of ramix_ifbuf and ramix_ifload and scratch
# configurations in build/iq_fall_rate, never ip/ or signoff/), and the
# product's blocker from -46 to -22 dBm; doc/iq_fall_rate.md (generated).
# About 20 minutes on 3 cores. Fails when a run or a figure is missing (the
# record is written first). IQ_FALL_J: parallel simulations (at most 3).
IQ_FALL_J ?= 3
iq-fall-rate: venv
	IQ_FALL_J=$(IQ_FALL_J) $(PYTHON) -m studies.iq_fall_rate

# Image rejection against the integrator's LO (outside CI; bench iq_skew of
# signoff/ramix_iq.toml on the drawn I/Q mixer at tt, nominal): a skew of
# the bench's Q phases of 0, 7 and 21 ps (about 0, 1 and 3 degrees), and a
# duty of the Q phases alone of 49 and 48 %; into build/iq_skew, then
# doc/iq_skew.md (generated, studies/iq_budgets.py skew). SIM_J: parallel
# simulations.
iq-skew: venv iq-netlist
	$(PYTHON) -m studies.iq_budgets run-skew
	$(PYTHON) -m studies.iq_budgets skew

# The drawn I/Q mixer against the architecture's budgets (outside CI,
# studies/iq_budgets.py): the lo25 bench at the four corners (each rising
# edge against its quarter-period position), iq_power at tt extracted and
# on the schematics, iq_s11 at the four corners (S11 and the loop's
# resonance), the wiring C of the four gate lines and of the four IF lines
# from signoff's extraction, the area from the LEF and image rejection from
# the last whole run of signoff/ramix_iq.toml (run it after `make test`);
# doc/iq_budgets.md (generated). Fails when a run, figure or file is missing.
iq-budgets: venv iq-netlist
	$(PYTHON) -m studies.iq_budgets run
	$(PYTHON) -m studies.iq_budgets
