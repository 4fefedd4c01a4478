# Irtad: the two set-up commands are `make run` and `make test` (README).
# Sign-off targets: make drc lvs pex PDK=sky130A CELL=integrator
PYTHON ?= python3.11
VENV   := .venv
IRTAD  := $(VENV)/bin/irtad
PDK    ?= sky130A
CELL   ?= integrator
CORNERS ?= tt,ss,ff
BUILD  ?= build

.PHONY: run test test-full venv synth sim gen layout drc lvs pex measure unmet clean

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.done

# The main job on the built-in default: the integrator on SKY130 from generator to post-layout figures.
run: venv
	$(IRTAD) run --pdk $(PDK) --cell $(CELL) --corners $(CORNERS) --build $(BUILD)

# The tests run in TEST_WORKERS processes (pytest-xdist; tests/conftest.py says which tests share a process): two,
# the cores of the smallest machine CI runs on. Each flow test runs its benches on every core the process may use.
# `make test` is CI's check; `make test-full` is the full check: it also measures the cross corners and runs their
# tests (marked cross_corners), which CI leaves out (README, "Tests and gates").
TEST_WORKERS ?= 2
PYTEST := $(VENV)/bin/python -m pytest -q -p no:cacheprovider -n $(TEST_WORKERS) --dist loadgroup --no-loadscope-reorder \
	--durations=25
test: venv
	$(PYTEST) tests

test-full: venv
	$(PYTEST) --full tests

# The reference run of synth (both loop filters at the specification's fs and bw, every kit): writes the committed
# tests/cases/synth/cifb.toml and ciff.toml (a test regenerates and compares them). A run with other options writes
# under build/synth/ instead.
synth: venv
	$(IRTAD) synth cifb
	$(IRTAD) synth ciff

# The reference run of the behavioural loop (both topologies, every option at its default): tables and plots under
# $(BUILD)/sim/, summaries to the committed tests/cases/sim/. A run with other options writes its summaries under
# $(BUILD)/sim/ instead.
sim: venv
	$(IRTAD) sim --model behav --build $(BUILD)

gen: venv
	$(IRTAD) gen --pdk $(PDK) --cell $(CELL) --build $(BUILD)

layout: venv
	$(IRTAD) layout --pdk $(PDK) --cell $(CELL) --build $(BUILD)

drc: venv
	$(IRTAD) drc --pdk $(PDK) --cell $(CELL) --build $(BUILD)

lvs: venv
	$(IRTAD) lvs --pdk $(PDK) --cell $(CELL) --build $(BUILD)

pex: venv
	$(IRTAD) pex --pdk $(PDK) --cell $(CELL) --build $(BUILD)

measure: venv
	$(IRTAD) measure --pdk $(PDK) --cell $(CELL) --corners $(CORNERS) --build $(BUILD)

unmet: venv
	$(IRTAD) unmet --build $(BUILD)

clean:
	rm -rf $(BUILD)
