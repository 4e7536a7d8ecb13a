PYTHON_BASE ?= $(shell for candidate in /usr/bin/python3.13 python3.13 python3.12 python3; do \
	command -v $$candidate >/dev/null 2>&1 && $$candidate -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null && { echo $$candidate; break; }; done)
VENV := .venv
PYTHON := $(VENV)/bin/python
export OMP_NUM_THREADS := 1
# A copy of the project (a planted fault) shares the venv, so its own sources must come first.
export PYTHONPATH := $(CURDIR)
export TMPDIR ?= /tmp

.PHONY: libs libs-ci gate-ci lvs test test-function test-three-state check bench venv

$(PYTHON): pyproject.toml
	@test -n "$(PYTHON_BASE)" || { echo "no Python 3.12 or newer on this machine"; exit 1; }
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

venv: $(PYTHON)

# MAIN JOB
libs: $(PYTHON)
	$(PYTHON) -m oxdroop libs --scope full
	$(PYTHON) -m oxdroop gate --scope full

libs-ci: $(PYTHON)
	$(PYTHON) -m oxdroop libs --scope ci

gate-ci: $(PYTHON)
	$(PYTHON) -m oxdroop gate --scope ci

lvs: $(PYTHON)
	$(PYTHON) -m oxdroop.extract lvs

# TESTS AND SIGN-OFF
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test-function: $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_function.py

test-three-state: $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_three_state.py

check: test libs-ci gate-ci
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/oxdroop_hd.toml

bench: $(PYTHON)
	$(PYTHON) -m oxdroop bench --scope ci
