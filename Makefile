VENV := build/venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
CONFIG := signoff/homodyne_pipe.toml

.PHONY: setup test tables trim-bank trim layout rules logic flow signoff ci review-runs crossings

setup:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest gdstk

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) design/gmid.py

trim-bank:
	$(PYTHON) design/trim_bank.py

trim:
	$(PYTHON) trim/store.py

layout:
	$(PYTHON) layout/draw_core.py
	$(PYTHON) layout/draw_top.py

# LU.b and the wide-metal spacing rules on all drawn cells at once; each analog configuration has them as rows
rules: layout
	$(PYTHON) layout/rules.py --check build/gds/constant_gm_bias.gds build/gds/biquad.gds build/gds/summing_mirror.gds build/gds/pole_mirror.gds build/gds/trim_bank.gds build/gds/homodyne_pipe.gds

# trim register: the Icarus bench, and the OpenROAD flow in build/flow
logic:
	$(PYTHON) rtl/bench.py

flow:
	$(PYTHON) flow/run.py

signoff:
	signoff run $(CONFIG)

ci:
	.ci/run

# runs recorded in doc/design_review.rst, outside CI; the operating benches probe devices by name, so they run on the schematic
review-runs:
	signoff sim $(CONFIG) thd --corner tt,slow
	signoff sim $(CONFIG) operating --corner tt,slow,fast --at temp=-40,27,125 --schematic
	signoff sim $(CONFIG) tap_operating --corner tt,slow,fast --at temp=-40,27,125 --schematic

# searched code and short benches at the crossings of the ranges, outside CI; on the extracted core
# but for the operating bench, which probes devices by name
crossings: layout
	$(PYTHON) crossings/run.py

# records too long for CI, on the extracted core: distortion against level and the model's yield
records: layout
	$(PYTHON) records/run.py

# the datasheet's plots; matplotlib is needed here alone, so setup leaves it out
plots: layout
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) ac --corner tt,slow,fast
	$(PYTHON) doc/plots.py
	$(PYTHON_EXE) doc/layout_png.py build/gds/constant_gm_bias.gds build/gds/biquad.gds build/gds/summing_mirror.gds build/gds/pole_mirror.gds build/gds/trim_bank.gds build/gds/homodyne_pipe.gds
