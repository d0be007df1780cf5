PYTHON ?= python3
# the kit's PCells need the klayout module, which this Python has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run check test signoff pending tables trim plots clean layout layout-png

# Whole loop at typical on 721 plates: frequency, amplitude, power and a start-up plot
run:
	HIMSA_PLATES=721 signoff sim signoff/himsa.toml startup --corner typ
	$(PYTHON) scripts/plot_startup.py build/signoff/himsa.sim.startup/spec/startup/typ/startup_721/startup.txt doc/startup_721.png

check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

layout:
	$(LAYOUT_PYTHON) scripts/draw_gain_stage.py
	$(PYTHON) scripts/rule_check.py build/layout/gain_stage.gds

layout-png: layout
	$(PYTHON) scripts/plot_layout.py build/layout/gain_stage.gds doc/gain_stage_layout.png

signoff: layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

trim:
	signoff sim signoff/himsa.toml trim --corner typ
	cp build/signoff/himsa.sim.trim/spec/trim/typ/trim_settings.spice bench/trim_settings.spice

clean:
	rm -rf build
