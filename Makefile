# ----------------------------------------------------------------------------
# Makefile : netlists, benches, tests and sign-off of nairn-strobe
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON  ?= python3
CORNER  ?= tt
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XHOME   := $(CURDIR)/build/xschem_home

.PHONY: all netlist lane blocks logic flow model-cases vernier_dac tap_path track_step crossed slicer_pattern tx-char tx-eye pd_scan dead_zone strobe_gate strobe_gate_mismatch dr1 drift wire2x test signoff plots clean

all: netlist

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------
netlist: $(NETLIST)

# xschem exits 1 with no netlist where HOME has no .xschem, so it gets its own
build/netlist/%.spice: cells/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist $< > build/netlist/$*.xschem.log 2>&1
	@test -s $@ || { cat build/netlist/$*.xschem.log; echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
blocks: netlist
	$(PYTHON) -m nairn.bench blocks --corner $(CORNER) --workdir build/run/blocks_$(CORNER)

# main job: the transistor lane at one corner, its figures and eye plot
lane: netlist
	@mkdir -p build/run
	NAIRN_PROGRESS=1 $(PYTHON) -m nairn.bench lane --corner $(CORNER) --workdir build/run/lane_$(CORNER) | tee build/run/lane_$(CORNER).figures
	$(PYTHON) -m nairn.plots eye build/run/lane_$(CORNER) doc/plots/eye_$(CORNER).png

# logic cases around the model, and the reset test
logic:
	$(PYTHON) -m nairn.logic --workdir build/run/logic

# the lane logic through the whole stock OpenROAD flow, detailed routing
# and extraction included, with a picture of the routed layout, outside
# CI; signoff's flow bench stops after global routing
FLOW_JOBS ?= 4
flow:
	@mkdir -p build/run
	$(PYTHON) -m nairn.flow --stage final --workdir build/run/flow --jobs $(FLOW_JOBS) \
	    --plot doc/plots/flow_layout.png | tee build/run/flow.figures

# model parameter sets of every corner from the blocks bench, committed, with
# the tracking cases' supply sets and the logic's register defaults made from them,
# and the tt sets at both temperature ends for the drift cases (DR-7)
model-cases: netlist
	@mkdir -p build/run
	for c in tt ss_hot ss_cold ff_hot ff_cold; do \
	    $(PYTHON) -m nairn.bench blocks --corner $$c --workdir build/run/blocks_$$c > build/run/blocks_$$c.out || exit 1; done
	$(PYTHON) -m nairn.model.cases build/run tests/cases --run "commit $$(git rev-parse --short HEAD)"
	$(PYTHON) -m nairn.logic.supply_sets
	$(PYTHON) -m nairn.logic.defaults --write
	for c in tt_cold tt_hot; do \
	    $(PYTHON) -m nairn.bench blocks --corner $$c --workdir build/run/blocks_$$c > build/run/blocks_$$c.out || exit 1; done
	$(PYTHON) -m nairn.model.cases build/run tests/cases --run "commit $$(git rev-parse --short HEAD)" --corners tt_cold tt_hot

# DR-7: codes trained on the model at tt and tracked to 0.665 V, held on the
# transistor lane at 0.665 V, outside CI
drift: netlist
	@mkdir -p build/run
	$(PYTHON) -m nairn.drift --workdir build/run/drift | tee build/run/drift.figures

# blocks bench at tt, ss_hot and ss_cold with wire loads single and doubled,
# outside CI (CI runs the same six); the report and plot go to doc/
WIRE2X_JOBS ?= 2
wire2x: netlist
	@mkdir -p build/run/wire2x doc/plots
	printf '%s\n' tt:1 tt:2 ss_hot:1 ss_hot:2 ss_cold:1 ss_cold:2 | xargs -P $(WIRE2X_JOBS) -I{} bash -c \
	    'c=$${1%:*}; s=$${1#*:}; $(PYTHON) -m nairn.bench blocks --corner $$c --wire-scale $$s \
	    --workdir build/run/wire2x/blocks_$${c}_w$$s > build/run/wire2x/blocks_$${c}_w$$s.out' _ {}
	$(PYTHON) -m nairn.wire2x build/run/wire2x --run "commit $$(git rev-parse --short HEAD)" \
	    --rst doc/wire2x.inc --plot doc/plots/wire2x_margins.png

# blocks bench at the crossed corners, outside CI; the table goes to doc/
crossed: netlist
	$(PYTHON) -m nairn.crossed --jobs 2 --table doc/crossed_corners.inc

# transmitter impedance across the swing and a PRBS7 check, every corner
tx-char: netlist
	@mkdir -p build/run
	$(PYTHON) -m nairn.blocks.tx --workdir build/run/tx_char | tee build/run/tx_char.figures

# PRBS7 eye of the transmitter through the channel, every corner, with plots
tx-eye: netlist
	@mkdir -p build/run
	$(PYTHON) -m nairn.blocks.tx_eye --workdir build/run/tx_eye | tee build/run/tx_eye.figures

# rx_slice pattern through both demux trees at one corner, outside CI
slicer_pattern: netlist
	$(PYTHON) -m nairn.blocks.slicer pattern --corner $(CORNER) --workdir build/run/slicer_pattern_$(CORNER)

WIRE_SCALE ?= 1
DEAD_ZONE_CORNER ?= ss_hot

# phase detector: the full function scan at one corner, outside CI
pd_scan: netlist
	$(PYTHON) -m nairn.blocks.phase_det --corner $(CORNER) --wire-scale $(WIRE_SCALE) \
	    --workdir build/run/pd_scan_$(CORNER)_w$(WIRE_SCALE)

# detector dead zone on the lane's pad waveform, outside CI; one pad
# recording a corner serves both wire loads. The result replaces the corner's
# entry in tests/cases/dead_zone.json, which the blocks bench's model budgets.
dead_zone: netlist
	@mkdir -p doc/plots
	$(PYTHON) -m nairn.blocks.dead_zone --corner $(DEAD_ZONE_CORNER) --wire-scale $(WIRE_SCALE) \
	    --workdir build/run/dead_zone_$(DEAD_ZONE_CORNER)_w$(WIRE_SCALE) \
	    --recording build/run/dead_zone_pad_$(DEAD_ZONE_CORNER).npz \
	    --plot doc/plots/dead_zone_$(DEAD_ZONE_CORNER)_w$(WIRE_SCALE).png \
	    --record tests/cases/dead_zone.json --run "commit $$(git rev-parse --short HEAD)"

# strobe gate at idle and wake on transistors (DR-6): the en edge over 2 UI in
# 2 ps steps and the line S settling after wake at codes 0, 32 and 63, every
# corner, outside CI. Each corner's result replaces its entry in
# tests/cases/strobe_gate.json, failures too, and the target fails on any.
STROBE_GATE_CORNERS ?= tt ss_hot ss_cold ff_hot ff_cold
strobe_gate: netlist
	status=0; for c in $(STROBE_GATE_CORNERS); do \
	    $(PYTHON) -m nairn.blocks.strobe_gate --corner $$c --jobs 3 --workdir build/run/strobe_gate_$$c \
	        --plot build/run/strobe_gate_$$c/plots --record tests/cases/strobe_gate.json \
	        --run "commit $$(git rev-parse --short HEAD)" || status=1; done; \
	exit $$status

# strobe gate over mismatch seeds: stb_rx with a threshold draw on every
# device from fixed seeds, the en edge at both end offsets of the static
# word (-1 UI and +1 UI), one deck of all seeds a corner and at most three
# ngspice runs at once, the corners where a parked pad is most at risk
# first, outside CI. The corners' entries in tests/cases/strobe_gate_mismatch.json
# are replaced, failures too, each corner's worst seed is plotted in its run
# folder, a summary is printed, and the target fails on any wrong phase.
STROBE_GATE_MISMATCH_SEEDS ?= 40
STROBE_GATE_MISMATCH_CORNERS ?= ss_cold,ss_hot,ff_hot,ff_cold,tt
strobe_gate_mismatch: netlist
	$(PYTHON) -m nairn.blocks.strobe_gate --mismatch-seeds $(STROBE_GATE_MISMATCH_SEEDS) \
	    --corners $(STROBE_GATE_MISMATCH_CORNERS) --jobs 3 --workdir build/run/strobe_gate_mismatch \
	    --record tests/cases/strobe_gate_mismatch.json --run "make strobe_gate_mismatch"

# the lane's DAC tap trees cut to their selected paths against the whole
# trees at one corner, outside CI: the strobe-path delays (even, odd,
# replica) with both lines' code bits held at 0, 32 and 63, and vref_dac's
# level and clocked kick into a byte of filters at codes 0, 32 and 63; the
# target fails on a difference over its allowance. The trim is the tt
# blocks bench's.
TAP_PATH_CORNER ?= tt
TAP_PATH_TRIM ?= 2
tap_path: netlist
	@mkdir -p build/run
	$(PYTHON) -m nairn.blocks.tap_path_check --corner $(TAP_PATH_CORNER) --trim $(TAP_PATH_TRIM) \
	    --workdir build/run/tap_path_$(TAP_PATH_CORNER) | tee build/run/tap_path_$(TAP_PATH_CORNER).figures

# the transistor lane at ff_hot with all four rdac64 tap trees whole while
# line S steps 30 -> 31 -> 32 -> 31 (line R a word ahead), each step written
# into the idle tree on a word-clock edge with the code bits skewed as the
# flow measured at the fast library corner and swapped in a word later, as
# the logic's ping-pong does, outside CI (RR-1); the record, failures too,
# goes to tests/cases/ and the plot to the run folder
TRACK_STEP_DIR ?= build/run/track_step
TRACK_STEP_RUN ?= commit $$(git rev-parse --short HEAD)
TRACK_STEP_ARGS ?=
track_step: netlist
	@mkdir -p $(TRACK_STEP_DIR)
	NAIRN_PROGRESS=1 $(PYTHON) -m nairn.track_step --workdir $(TRACK_STEP_DIR) \
	    --record tests/cases/track_step_ff_hot.json --plot $(TRACK_STEP_DIR)/track_step_ff_hot.png \
	    --run "$(TRACK_STEP_RUN)" $(TRACK_STEP_ARGS) | tee $(TRACK_STEP_DIR)/track_step.figures

# Vernier curve through rdac64 at one corner, outside CI: the blocks bench's
# forced curve and the curve with an ideal source at each tap, both edges,
# against a run that holds every code ten periods; the record and plot go
# to tests/cases/ and doc/plots/
VERNIER_DAC_CORNER ?= ss_hot
vernier_dac: netlist
	@mkdir -p doc/plots
	$(PYTHON) -m nairn.blocks.vernier --corner $(VERNIER_DAC_CORNER) --jobs 3 \
	    --workdir build/run/vernier_dac_$(VERNIER_DAC_CORNER) \
	    --record tests/cases/vernier_dac_$(VERNIER_DAC_CORNER).json \
	    --plot doc/plots/vernier_dac_$(VERNIER_DAC_CORNER).png --run "commit $$(git rev-parse --short HEAD)"

# one Vernier cell at every corner: ss/ff range ratio and step ratio
dr1: netlist
	$(PYTHON) -c "from nairn.blocks import vernier; per, ratios = vernier.design_check('build/run/dr1'); \
	[print(f'{name} {key} = {value:.4g}') for name, figures in per.items() for key, value in figures.items() if isinstance(value, float)]; \
	[print(f'{key} = {value:.4g}') for key, value in ratios.items()]"

plots:
	$(PYTHON) -m nairn.channel --plot doc/plots/channel_loss.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: netlist
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# the flow bench's last stage, carried in the run's name and folder: grt in
# CI, final (detailed routing and extraction) for the routed variant
STAGE ?= grt
signoff: netlist
	@mkdir -p build
	status=0; start=$$(date +%s); signoff run signoff/lane.toml -D stage=$(STAGE) > build/signoff.log 2>&1 || status=$$?; \
	wall=$$(( $$(date +%s) - start )); cat build/signoff.log; \
	echo "---- signoff/pending"; cat signoff/pending; \
	echo "---- CPU seconds per bench run"; \
	$(PYTHON) -m nairn.cputime build/signoff/lane-$(STAGE) || status=1; \
	echo "wall time of the sign-off run: $$(( wall / 60 )) min $$(( wall % 60 )) s"; \
	exit $$status
