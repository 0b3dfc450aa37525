PYTHON ?= python3
CONFIG := signoff/divbalun.toml

.PHONY: test typical signoff sweep pairless crossings loops mismatch

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) twotone --corner tt

signoff:
	signoff run $(CONFIG)

sweep:
	$(PYTHON) design/opsweep.py

pairless:
	$(PYTHON) design/pairless.py

crossings:
	$(PYTHON) design/crossings.py

loops:
	signoff sim signoff/operating.toml loops --corner tt

mismatch:
	$(PYTHON) design/mismatch.py
