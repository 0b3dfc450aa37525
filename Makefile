PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/divbalun.toml

.PHONY: test typical signoff sweep pairless crossings loops mismatch layout plot curves model-records gdstk balance antenna iip2-records branches

test:
	$(PYTHON) -m pytest -q tests

# One bench at tt. signoff sim exits 1 when a row is missed (the pending ones among them) and
# also when a run gives no value, so the second stops the target and the first does not.
define tt_bench
	signoff sim $(CONFIG) $(1) --corner tt > build/typical.log 2>&1; code=$$?; cat build/typical.log; \
	[ $$code -eq 0 ] || { [ $$code -eq 1 ] && ! grep -q "not measured" build/typical.log; }
endef

# the benches simulate the extracted core, so its layout is built first
typical: build/gds/rfcore.gds
	$(call tt_bench,ac --samples 0)
	$(call tt_bench,noise)
	$(call tt_bench,twotone)
	$(call tt_bench,twotone_low)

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
