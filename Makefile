PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/divbalun.toml

.PHONY: test typical signoff sweep pairless crossings loops mismatch layout plot curves model-records gdstk balance antenna iip2-records branches

test:
	$(PYTHON) -m pytest -q tests

# the benches simulate the extracted core, so its layout is built first
typical: build/gds/rfcore.gds
	signoff sim $(CONFIG) ac --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) twotone --corner tt

signoff:
	signoff run $(CONFIG)

# the klayout module that runs the kit's PCells lives in $(PYTHON_EXE), which may lack gdstk
gdstk:
	$(LAYOUT_PYTHON) -c "import gdstk" 2>/dev/null || \
		$(LAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore gdstk

layout: gdstk
	$(LAYOUT_PYTHON) layout/rfcore.py build/gds/rfcore.gds

build/gds/rfcore.gds: layout/rfcore.py
	$(MAKE) layout

# the kit's antenna deck, which the sign-off does not run, on the layout as built
antenna:
	$(PYTHON) layout/antenna.py build/gds/rfcore.gds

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

balance:
	$(PYTHON) design/balance.py

mismatch:
	$(PYTHON) design/mismatch.py

# the model bench simulates the extracted core, so the layout comes first
model-records: layout
	$(PYTHON) -m model.records

# transistor IIP2 over the tone spacing and the mismatch samples, beside the model's
iip2-records: layout
	$(PYTHON) design/iip2_records.py
