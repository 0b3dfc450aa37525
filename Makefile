PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/divbalun.toml

.PHONY: test typical signoff sweep pairless crossings branches loops mismatch layout plot curves model-records

test:
	$(PYTHON) -m pytest -q tests

typical:
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) twotone --corner tt

signoff:
	signoff run $(CONFIG)

# the klayout module that runs the kit's PCells lives in $(PYTHON_EXE)
layout:
	$(LAYOUT_PYTHON) layout/rfcore.py build/gds/rfcore.gds

plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/rfcore.gds doc/rfcore_layout.png

# reads build/signoff/divbalun, or the signoff sim runs with RUNS='build/signoff/divbalun.sim.{bench}'
curves:
	$(PYTHON) doc/plot_curves.py $(if $(RUNS),--root '$(RUNS)')

sweep:
	$(PYTHON) design/opsweep.py

pairless:
	$(PYTHON) design/pairless.py

crossings:
	$(PYTHON) design/crossings.py

branches:
	$(PYTHON) design/branches.py

loops:
	signoff sim signoff/operating.toml loops --corner tt

mismatch:
	$(PYTHON) design/mismatch.py

# the model bench simulates the extracted core, so the layout comes first
model-records: layout
	$(PYTHON) -m model.records
