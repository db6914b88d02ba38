# ==============================================================================
# Makefile  build, test and bench targets of orodac
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/orodac.toml
CORNER      ?= tt

export TMPDIR := /tmp

.PHONY: venv test pytest signoff lane clock-path sim cpu-times clean

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Test command
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

clock-path: venv
	for corner in tt slow fast; do signoff sim $(CONFIG) clock_path --corner $$corner || exit 1; done

BENCHES := swing return_loss clocks divider_tran retimer_tran cml_mux_tran clock_path lane

cpu-times: venv
	$(PY) -m benches.cpu_times --corner $(CORNER) $(BENCHES)

clean:
	rm -rf build
