# ==============================================================================
# Makefile  build, test and bench targets of orodac
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/orodac.toml
CORNER      ?= tt

export TMPDIR := /tmp

.PHONY: venv netlists test pytest signoff lane clock-path sim cpu-times clean \
        logic flow layout-plot model-params training-trace crossed-corners wire2x wire-blocks trim-path

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Built views
# ------------------------------------------------------------------------------

KIT_CELLS := build/kit/DFFHQNx1_ASAP7_75t_R.sp

netlists: $(KIT_CELLS)

build/kit/%.sp: benches/kit_cell.py | venv
	$(PY) -m benches.kit_cell $* $@

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------

test: netlists pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

sim: venv netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: venv netlists
	signoff sim $(CONFIG) lane --corner $(CORNER)

clock-path: venv netlists
	for corner in tt slow fast; do signoff sim $(CONFIG) clock_path --corner $$corner || exit 1; done

logic: venv
	signoff sim $(CONFIG) logic --corner tt

# The logic through the stock OpenROAD flow, in build/flow.
flow: venv
	$(PY) -m flow.flow

# The routed logic of build/flow, drawn with the klayout module of PYTHON_EXE.
layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py

# Each signoff sim empties its folder, so every corner's parameters are saved
# before the next corner runs. Rerun after any change to the circuits. The
# SDC's latency block is written again from the new clock-path figures.
MODEL_RUN := build/signoff/orodac.sim.model

model-params: venv netlists
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) model -D clock_path=run --corner $$corner --out $(MODEL_RUN) || exit 1; \
	  $(PY) -m benches.model_bench --save $(MODEL_RUN)/spec/model/$$corner/params.json || exit 1; \
	done
	$(PY) -m flow.latency
	$(PY) -m benches.plot_stateye model/params/slow.json doc/plots/bathtub_slow.png
	$(MAKE) training-trace

training-trace: venv
	$(PY) -m benches.plot_training model/params/tt.json doc/plots/training_trace.png

crossed-corners: venv netlists
	$(PY) -m sweeps.crossed_corners -j $(shell nproc)

# Lane, return loss, swing and model at every corner with doubled wire loads.
wire2x: venv netlists
	$(PY) -m sweeps.wire2x -j $(shell nproc)

# One block's wire loads doubled at a time, on the shortest benches that carry it.
wire-blocks: venv netlists
	$(PY) -m sweeps.wire_blocks -j $(shell nproc) --corner slow,tt

# Trim readings of the whole slice against model/params, outside the sign-off
# because each corner runs the slice twice for 10.8 ns, side by side (17 to 21
# minutes a corner for commit f00bfc5, three corners at once beside other runs).
trim-path: venv netlists
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) trim_path --corner $$corner --out build/trim_path/$$corner || exit 1; \
	done

# CPU time of each bench's process tree at every corner, and of each planted
# fault priced from its bench's runs. Parallel jobs share the cache, so the
# same bench reads higher on a loaded machine.
BENCHES     := swing return_loss model dac logic clocks divider_tran retimer_tran cml_mux_tran \
               comparator_tran ladder_dc ladder_settle bias_start clock_path lane
CPU_CORNERS ?= tt,slow,fast

cpu-times: venv netlists
	$(PY) -m sweeps.cpu_times -j $(shell nproc) --corner $(CPU_CORNERS) --faults $(BENCHES)

clean:
	rm -rf build
