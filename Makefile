# misty-lock: make targets, one per job and one per bench at one corner.
#   make run        the main job: the transistor loop at tt, M = 10, printing its figures (through signoff sim)
#   make test       CI's job: signoff run signoff/pll.toml, prints signoff/pending, fails unless the verdict is
#                   SIGNOFF PASS or SIGNOFF OPEN (only SIGNOFF PASS is signed off)
#   make loop       the loop bench at CORNER and MDIV through signoff sim
#   make behav-loop the loop closed on the behavioural twins (behav/), tt, M = 10, plain deck
#   make loop-dev   benches/loop.py outside sign-off at CORNER, MDIV on the extracted ring (FORM=whole or two
#                   forces the run's form; default: the bench's choice)
#   make pump-stop  pfd + cp with the reference stopped: pump current off within 2 ns (the design review, D7)
#   make osc        the oscillator bench (16 bands over the control window) at CORNER through signoff sim
#   make div pfd cp bias clkbuf   the block design decks at CORNER (tools/dev-sim)
#   make model      the model bench at CORNER through signoff sim (block benches, the fitted model, the model rows)
#   make model-dev  benches/model_bench.py outside sign-off at CORNER (MODEL_ARGS=--d4 adds the D4 sweep)
#   make duty       the duty bench at CORNER through signoff sim, 30 mismatch samples
#   make standby    the standby bench at CORNER through signoff sim
#   make pfdcp      the pfd + cp charge against phase error at CORNER (PFDCP_ARGS=--guard: the late guard's threshold)
#   make test-model the model's own tests (tests/test_model.py: the filter and loop-gain equations)
#   make noise-dev  the noise benches and the jitter by source at CORNER, MDIV (design run), and its plot
#   make logic      the logic bench (tb/) under Verilator and Icarus, with the rule agreement
#   make synth      Yosys read_slang + synth of rtl/: fails on any warning, latch or multiple driver
#   make drift      the drawn ring's drift with temperature after calibration (the second review, R2): the osc
#                   bench on its extraction at -40 and 125 C at each corner's process and supply (ten runs,
#                   DRIFT_JOBS at once), then tools/drift.py
#   make movement   the ring on its schematic with the floorplan wire loads (benches/vco_floorplan_loads.spice)
#                   through the osc bench at the five corners (DRIFT_JOBS at once), then the movement table
#                   against the extraction's osc runs of `make test` (tools/movement.py)
#   make loop-sweep the loop bench's whole transistor run at all 15 points (M = 9, 10, 11 at five corners), its
#                   table written into doc/runs.md with the commit (tools/loop-sweep.sh, SWEEP_JOBS at once)
#   make crossings  each block's shortest design deck at the crossings of the specification's ranges
#                   (tools/crossings.sh), its table into doc/runs.md
#   make flow       the logic through the stock OpenROAD flow (flow/), then its timing at slow and fast, DRC,
#                   LVS and the logic bench on its netlist (benches/flow.sh, through signoff sim)
#   make layout     the ring's layout (layout/vco.tcl, Magic in batch): rewrites build/gds/vco.gds; the targets
#                   that simulate the ring's extraction (run, loop, osc, model, duty, standby, drift) build it
#                   first when it is missing or older than layout/vco.tcl or the Magic rc
CORNER ?= tt
MDIV ?= 10
FORM ?=
PYTHON ?= python3
CONFIG = signoff/pll.toml
GDS = build/gds/vco.gds

.PHONY: flow loop-sweep crossings layout drift movement model model-dev duty standby pfdcp test-model noise-dev logic synth setup run test loop behav-loop loop-dev pump-stop osc div pfd cp bias clkbuf dev-headers plots clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check scipy matplotlib pytest

run: setup $(GDS)
	signoff sim $(CONFIG) loop --corner tt --at mdiv=10

test: setup
	bash tools/ci-test

loop: $(GDS)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at mdiv=$(MDIV)

SWEEP_JOBS ?= $(shell nproc)
loop-sweep: setup $(GDS)
	SWEEP_JOBS=$(SWEEP_JOBS) bash tools/loop-sweep.sh

crossings: dev-headers $(GDS)
	bash tools/crossings.sh

dev-headers:
	$(PYTHON) tools/dev-headers.py

loop-dev: dev-headers $(GDS)
	signoff extract signoff/vco.toml vco
	$(PYTHON) benches/loop.py loop --corner $(CORNER) --mdiv $(MDIV) $(if $(FORM),--form $(FORM))

behav-loop: dev-headers
	DEV_CELLDIR=$(CURDIR)/behav tools/dev-sim tt benches/behav_loop.sp

pump-stop: dev-headers
	tools/dev-sim $(CORNER) benches/pump_stop.sp

osc: $(GDS)
	signoff sim $(CONFIG) osc --corner $(CORNER)
div: dev-headers
	tools/dev-sim $(CORNER) benches/div_dev.sp
pfd: dev-headers
	tools/dev-sim $(CORNER) benches/pfd_dev.sp
cp: dev-headers
	tools/dev-sim $(CORNER) benches/cp_dev.sp
bias: dev-headers
	tools/dev-sim $(CORNER) benches/bias_dev.sp
clkbuf: dev-headers
	tools/dev-sim $(CORNER) benches/clkbuf_dev.sp

model: $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER)
model-dev: dev-headers
	$(PYTHON) benches/model_bench.py --corner $(CORNER) $(MODEL_ARGS)
duty: $(GDS)
	signoff sim $(CONFIG) duty --corner $(CORNER) --samples 30
standby: $(GDS)
	signoff sim $(CONFIG) standby --corner $(CORNER)
pfdcp: dev-headers
	$(PYTHON) benches/pfdcp.py --corner $(CORNER) $(PFDCP_ARGS)

test-model: setup
	$(PYTHON) -m pytest -q tests/test_model.py
noise-dev: dev-headers
	$(PYTHON) benches/noise.py --corner $(CORNER) --mdiv $(MDIV)
	$(PYTHON) tools/plot_jitter.py --corner $(CORNER)

logic:
	bash benches/logic.sh
synth:
	bash benches/logic.sh synth

flow:
	signoff sim $(CONFIG) flow

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The ring's GDS, remade when its script or the Magic rc changes. The script writes under its own root's
# build/, so Magic runs a copy of it in a scratch root (build/layout-run); the GDS is then moved into place
# whole, and a run reading build/gds/vco.gds meanwhile finds the old one, never none.
$(GDS): layout/vco.tcl $(MAGICRC)
	rm -rf build/layout-run && mkdir -p build/layout-run/layout build/gds
	cp layout/vco.tcl build/layout-run/layout/vco.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout-run/layout/vco.tcl </dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@! grep -q "^DRC: " build/layout.log || echo "layout: Magic's own DRC lists errors in build/layout.log"
	test -s build/layout-run/build/gds/vco.gds
	rm -rf build/layout && mv build/layout-run/build/layout build/layout
	mv -f build/layout-run/build/gds/vco.gds $@
	rm -rf build/layout-run
	@echo "layout: wrote $@ (log build/layout.log)"

# forced: remakes the GDS whatever its age (tools/ci-test, the layout fault's build on a copy)
layout:
	@$(MAKE) --no-print-directory -W layout/vco.tcl $(GDS)

DRIFT_JOBS ?= 5
drift: dev-headers $(GDS)
	signoff extract signoff/vco.toml vco
	rm -rf build/drift && mkdir -p build/drift/cells
	cp cells/vtoi.spice build/drift/cells/ && cp build/extracted/vco.spice build/drift/cells/vco.spice
	for c in tt ss ff sf fs; do \
	  sed 's/^\.temp .*/.temp -40/' build/dev/header_$$c.spice > build/dev/header_$${c}_m40.spice; \
	  sed 's/^\.temp .*/.temp 125/' build/dev/header_$$c.spice > build/dev/header_$${c}_125.spice; \
	done
	for c in tt ss ff sf fs; do for t in m40 125; do echo $${c}_$$t; done; done | \
	  DEV_CELLDIR=$(CURDIR)/build/drift/cells xargs -P $(DRIFT_JOBS) -I{} tools/dev-sim {} benches/osc.sp $(CURDIR)/build/drift/osc_{} > build/drift/runs.log
	$(PYTHON) tools/drift.py build/drift

movement: dev-headers
	rm -rf build/movement && mkdir -p build/movement/cells
	cp cells/vtoi.spice build/movement/cells/
	sed '/^\.ends vco/e cat benches/vco_floorplan_loads.spice' cells/vco.spice > build/movement/cells/vco.spice
	for c in tt ss ff sf fs; do echo $$c; done | \
	  DEV_CELLDIR=$(CURDIR)/build/movement/cells xargs -P $(DRIFT_JOBS) -I{} tools/dev-sim {} benches/osc.sp $(CURDIR)/build/movement/osc_{} > build/movement/runs.log
	$(PYTHON) tools/movement.py build/movement/osc_{corner}/run.log build/signoff/pll/spec/osc/{corner}/run.log \
	  --label-schematic "schematic, floorplan loads" --label-extracted "extracted"

plots: setup
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
