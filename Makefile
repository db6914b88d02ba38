# ==============================================================================
# Makefile  build, test and bench targets of orodac
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/orodac.toml
CORNER      ?= tt

export TMPDIR := /tmp

.PHONY: venv netlists test pytest signoff lane clock-path sim cpu-times clean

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

BENCHES := swing return_loss clocks divider_tran retimer_tran cml_mux_tran clock_path lane

cpu-times: venv netlists
	$(PY) -m benches.cpu_times --corner $(CORNER) $(BENCHES)

clean:
	rm -rf build
