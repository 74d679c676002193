# misty-lock: make targets, one per job and one per bench at one corner.
#   make run        the main job: the transistor loop at tt, M = 10, printing its figures (through signoff sim)
#   make test       CI's job: signoff run signoff/pll.toml, prints signoff/pending, fails unless the verdict is
#                   SIGNOFF PASS or SIGNOFF OPEN (only SIGNOFF PASS is signed off)
#   make loop       the loop bench at CORNER and MDIV through signoff sim
#   make behav-loop the loop closed on the behavioural twins (behav/), tt, M = 10, plain deck
#   make loop-dev   benches/loop.py outside sign-off at CORNER, MDIV (TWINS=vco,vtoi or all takes twins)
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
CORNER ?= tt
MDIV ?= 10
TWINS ?=
PYTHON ?= python3
CONFIG = signoff/pll.toml

.PHONY: model model-dev duty standby pfdcp test-model noise-dev logic synth setup run test loop behav-loop loop-dev pump-stop osc div pfd cp bias clkbuf dev-headers plots clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check scipy matplotlib pytest

run: setup
	signoff sim $(CONFIG) loop --corner tt --at mdiv=10

test: setup
	bash tools/ci-test

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER) --at mdiv=$(MDIV)

dev-headers:
	$(PYTHON) tools/dev-headers.py

loop-dev: dev-headers
	$(PYTHON) benches/loop.py loop --corner $(CORNER) --mdiv $(MDIV) $(if $(TWINS),--twins $(TWINS))

behav-loop: dev-headers
	DEV_CELLDIR=$(CURDIR)/behav tools/dev-sim tt benches/behav_loop.sp

pump-stop: dev-headers
	tools/dev-sim $(CORNER) benches/pump_stop.sp

osc:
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

model:
	signoff sim $(CONFIG) model --corner $(CORNER)
model-dev: dev-headers
	$(PYTHON) benches/model_bench.py --corner $(CORNER) $(MODEL_ARGS)
duty:
	signoff sim $(CONFIG) duty --corner $(CORNER) --samples 30
standby:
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

plots: setup
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
