VENV := build/venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIG := signoff/homodyne_pipe.toml

.PHONY: setup test tables trim-bank trim signoff ci review-runs crossings

setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) design/gmid.py

trim-bank:
	$(PYTHON) design/trim_bank.py

trim:
	$(PYTHON) trim/store.py

signoff:
	signoff run $(CONFIG)

ci:
	.ci/run

# runs recorded in doc/design_review.rst, outside CI
review-runs:
	signoff sim $(CONFIG) thd --corner tt,slow
	signoff sim $(CONFIG) operating --corner tt,slow,fast --at temp=-40,27,125

# searched code and short benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) crossings/run.py
