PYTHON ?= python3
CONFIG := signoff/homodyne_pipe.toml

.PHONY: test tables trim-bank signoff ci review-runs

test:
	$(PYTHON) -m pytest -q tests

tables:
	$(PYTHON) design/gmid.py

trim-bank:
	$(PYTHON) design/trim_bank.py

signoff:
	signoff run $(CONFIG)

ci:
	.ci/run

# runs recorded in doc/design_review.rst, outside CI
review-runs:
	signoff sim $(CONFIG) thd --corner tt
	signoff sim $(CONFIG) thd --corner slow
	signoff sim $(CONFIG) headroom --corner slow
	signoff sim $(CONFIG) headroom --corner fast
	signoff sim $(CONFIG) bias --corner tt --at temp=-40,27,125
	signoff sim $(CONFIG) bias --corner slow --at temp=-40,27,125
	signoff sim $(CONFIG) bias --corner fast --at temp=-40,27,125
