# bench corner and M
CORNER ?= tt
MDIV ?= 10
FORM ?=
PYTHON ?= python3
CONFIG = signoff/pll.toml
LAYOUT_CELLS = vco div2 div23
GDS = $(LAYOUT_CELLS:%=build/gds/%.gds)

.PHONY: div-noise cosim cosim-dev cosim-whole vtoi-cut bias-force flow loop-sweep crossings layout drift movement gain gain-dev model model-dev duty standby pfdcp test-model noise-dev logic synth setup run test loop behav-loop loop-dev pump-stop osc div pfd cp bias clkbuf dev-headers plots clean

# Python packages
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check scipy matplotlib pytest

# main job: transistor loop, tt, M = 10
run: setup $(GDS)
	signoff sim $(CONFIG) loop --corner tt --at mdiv=10

# CI's job: sign-off, pending, verdict
test: setup
	bash tools/ci-test

# loop bench at CORNER, MDIV
loop: $(GDS)
	signoff sim $(CONFIG) loop --corner $(CORNER) --at mdiv=$(MDIV)

# whole loop runs at 15 points
SWEEP_JOBS ?= $(shell nproc)
loop-sweep: setup $(GDS)
	SWEEP_JOBS=$(SWEEP_JOBS) bash tools/loop-sweep.sh

# block decks at the crossings
crossings: dev-headers $(GDS)
	bash tools/crossings.sh

# model headers for design runs
dev-headers:
	$(PYTHON) tools/dev-headers.py

# loop bench outside sign-off (FORM=whole, two)
loop-dev: dev-headers $(GDS)
	signoff extract signoff/vco.toml vco
	$(PYTHON) benches/loop.py loop --corner $(CORNER) --mdiv $(MDIV) $(if $(FORM),--form $(FORM))

# loop on the behavioural twins
behav-loop: dev-headers
	DEV_CELLDIR=$(CURDIR)/behav tools/dev-sim tt benches/behav_loop.sp

# pump off within 2 ns
pump-stop: dev-headers
	tools/dev-sim $(CORNER) benches/pump_stop.sp

# oscillator bench, 16 bands
osc: $(GDS)
	signoff sim $(CONFIG) osc --corner $(CORNER)

# block design decks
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

# gain bench: loop_bw, peaking, pump_match
gain: $(GDS)
	signoff sim $(CONFIG) gain --corner $(CORNER)

# gain bench outside sign-off (GAIN_ARGS=--vdd 1.71 --temp -40)
gain-dev: dev-headers
	$(PYTHON) benches/gain.py --corner $(CORNER) $(GAIN_ARGS)

# model bench
model: $(GDS)
	signoff sim $(CONFIG) model --corner $(CORNER)

# model bench outside sign-off (MODEL_ARGS=--d4)
model-dev: dev-headers
	$(PYTHON) benches/model_bench.py --corner $(CORNER) $(MODEL_ARGS)

# duty bench, 30 mismatch samples
duty: $(GDS)
	signoff sim $(CONFIG) duty --corner $(CORNER) --samples 30

# standby bench
standby: $(GDS)
	signoff sim $(CONFIG) standby --corner $(CORNER)

# the bias's forced level with the filter's switches (G1)
bias-force: $(GDS)
	signoff sim $(CONFIG) bias_force --corner $(CORNER)

# V-to-I's standby cut against an uncut copy (K2); AT_TEMP, AT_VDD: off the corner's point, as signoff's --at
AT_TEMP ?=
AT_VDD ?=
VTOI_POINT = $(CORNER)$(if $(AT_TEMP),_t$(AT_TEMP))$(if $(AT_VDD),_v$(AT_VDD))
vtoi-cut: dev-headers
	$(if $(AT_TEMP)$(AT_VDD),sed -e '' $(if $(AT_TEMP),-e 's/^\.temp .*/.temp $(AT_TEMP)/') $(if $(AT_VDD),-e 's/^\.param vdd=.*/.param vdd=$(AT_VDD)/') \
	  build/dev/header_$(CORNER).spice > build/dev/header_$(VTOI_POINT).spice)
	tools/dev-sim $(VTOI_POINT) benches/vtoi_cut.sp
	@for f in cut_err_max_pct cut_drop_max_mv standby_copy_na standby_vtoi_na; do \
	  grep -q "^$$f = " build/dev/vtoi_cut_$(VTOI_POINT)/run.log || { echo "vtoi-cut: no $$f in the run's log"; exit 1; }; done

# charge against phase error (PFDCP_ARGS=--guard)
pfdcp: dev-headers
	$(PYTHON) benches/pfdcp.py --corner $(CORNER) $(PFDCP_ARGS)

# cosim bench: the RTL in d_cosim on the transistor cells (pin check, cold start at M = 11 on the twin)
cosim: setup $(GDS)
	signoff sim $(CONFIG) cosim --corner tt

# cosim bench outside sign-off (COSIM_ARGS=--part pins)
cosim-dev: setup dev-headers
	$(PYTHON) benches/cosim.py --corner $(CORNER) $(COSIM_ARGS)

# the cold start once with the ring, clkbuf and dividers on transistors (the drawn ring's extraction), tt
cosim-whole: setup dev-headers $(GDS)
	signoff extract signoff/vco.toml vco
	$(PYTHON) benches/cosim.py --corner tt --part cold --whole --dir build/dev/cosim_whole

# model's own tests
test-model: setup
	$(PYTHON) -m pytest -q tests/test_model.py

# jitter by source, its plot
noise-dev: dev-headers
	$(PYTHON) benches/noise.py --corner $(CORNER) --mdiv $(MDIV)
	$(PYTHON) tools/plot_jitter.py --corner $(CORNER)

# logic bench, Verilator and Icarus
logic:
	bash benches/logic.sh

# Yosys synthesis, no warning
synth:
	bash benches/logic.sh synth

# logic through the OpenROAD flow
flow:
	signoff sim $(CONFIG) flow

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# drawn cells' GDS: each script run by Magic in a scratch root of its own, its cells moved whole
build/gds/%.gds: layout/%.tcl layout/draw.tcl $(MAGICRC)
	rm -rf build/layout-run-$* && mkdir -p build/layout-run-$*/layout build/gds build/layout
	cp layout/$*.tcl layout/draw.tcl build/layout-run-$*/layout/
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout-run-$*/layout/$*.tcl </dev/null > build/layout-$*.log 2>&1 || { tail -20 build/layout-$*.log; exit 1; }
	@! grep -q "^DRC: " build/layout-$*.log || echo "layout: Magic's own DRC lists errors in build/layout-$*.log"
	test -s build/layout-run-$*/build/gds/$*.gds
	rm -rf build/layout/$* && mv build/layout-run-$*/build/layout build/layout/$*
	mv -f build/layout-run-$*/build/gds/$*.gds $@
	rm -rf build/layout-run-$*
	@echo "layout: wrote $@ (log build/layout-$*.log)"

# the divider's own edge noise, measured once on the extracted cells at the five corners (model/divider_noise.json)
DIV_NOISE_CORNERS = tt ss ff sf fs
div-noise: dev-headers $(GDS)
	signoff extract signoff/divider.toml div2 div23
	rm -rf build/div-noise && mkdir -p build/div-noise/cells
	cp build/extracted/div2.spice build/extracted/div23.spice build/div-noise/cells/
	pids=""; for c in $(DIV_NOISE_CORNERS); do \
	  python3 benches/div_noise.py --corner $$c --header build/dev/header_$$c.spice --cells build/div-noise/cells \
	    --run build/div-noise/$$c --out build/div-noise/$$c.json > build/div-noise/$$c.log 2>&1 & pids="$$pids $$!"; \
	done; ok=1; for p in $$pids; do wait $$p || ok=0; done; cat build/div-noise/*.log; test $$ok = 1
	python3 benches/div_noise.py --merge $(DIV_NOISE_CORNERS:%=build/div-noise/%.json) --cells build/div-noise/cells \
	  --out model/divider_noise.json

# forced GDS rebuild of every drawn cell
layout:
	@$(MAKE) --no-print-directory -B $(GDS)

# ring's drift, -40 and 125 C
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

# ring's movement, schematic to extracted
movement: dev-headers
	rm -rf build/movement && mkdir -p build/movement/cells
	cp cells/vtoi.spice build/movement/cells/
	sed '/^\.ends vco/e cat benches/vco_floorplan_loads.spice' cells/vco.spice > build/movement/cells/vco.spice
	for c in tt ss ff sf fs; do echo $$c; done | \
	  DEV_CELLDIR=$(CURDIR)/build/movement/cells xargs -P $(DRIFT_JOBS) -I{} tools/dev-sim {} benches/osc.sp $(CURDIR)/build/movement/osc_{} > build/movement/runs.log
	$(PYTHON) tools/movement.py build/movement/osc_{corner}/run.log build/signoff/pll/spec/osc/{corner}/run.log \
	  --label-schematic "schematic, floorplan loads" --label-extracted "extracted"

# doc/img plots
plots: setup
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
