# ==============================================================================
# Makefile  build, test and bench targets of orodac
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PY          := $(VENV)/bin/python
CONFIG      := signoff/orodac.toml
CORNER      ?= tt

export TMPDIR := /tmp

.PHONY: venv test pytest signoff lane sim cpu-times clean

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

clean:
	rm -rf build
