PYTHON ?= python3
# the kit's PCells need the klayout module, which this Python has
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run check test signoff pending tables trim datasheet budget crossings halving schematic-view mismatch clean layout layout-png bias-step

# Whole loop at typical on 721 plates: frequency, amplitude, power and a start-up plot
run: layout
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

# Datasheet table and curves from the last sign-off run in build/; RUN names it, e.g. RUN="CI of abc1234"
SPEC := build/signoff/himsa/spec
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet needs RUN, the name of the sign-off run in $(SPEC)"; exit 1; }
	$(PYTHON) scripts/results_table.py --run "$(RUN)" $(SPEC)/values.csv doc/results.rst
	$(PYTHON) scripts/budget_table.py --run "$(RUN)" $(SPEC) doc/noise_budget.rst
	$(PYTHON) scripts/plot_datasheet.py $(SPEC) --run "$(RUN)" --out doc

pending:
	@echo "signoff/pending:"; cat signoff/pending

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

trim: layout
	signoff sim signoff/sweeps/himsa_sweeps.toml trim --corner typ
	cp build/signoff/himsa_sweeps.sim.trim/spec/trim/typ/trim_settings.spice bench/trim_settings.spice

# Sensor bias steps on the running loop and the bias switched on after VDD, at typ (many hours);
# doc/sns_servo.rst says whether it has been run
bias-step: layout
	signoff sim signoff/sweeps/himsa_sweeps.toml bias_step_running --corner typ

# Step-halving check of the start-up frequency at typ on 721 plates; doc/halving.rst records its result
halving: layout
	signoff sim signoff/sweeps/himsa_sweeps.toml halving --corner typ

# Phase budget and flicker estimate at every corner into doc/phase_budget.rst
BUDGET_CORNERS := typ slow slow_cold fast
budget: layout
	mkdir -p build/budget
	git describe --always --dirty > build/budget/source.txt
	@for corner in $(BUDGET_CORNERS); do \
		signoff sim signoff/sweeps/himsa_sweeps.toml budget --corner $$corner || exit 1; \
		cp build/signoff/himsa_sweeps.sim.budget/spec/budget/$$corner/command.log build/budget/$$corner.log || exit 1; \
	done
	$(PYTHON) -m himsa.budget_doc build/budget doc/phase_budget.rst

# The loop with the gain stage as its schematic, at typ, into doc/schematic_view.rst (about 14 minutes).
# signoff sim exits 1 on a missed row (open_sns is one), so every bench is run and the table
# script fails on any figure that is missing.
SCHEMATIC_BENCHES := sensor loop tempco stage_pm startup bias dead_sensor open_sns clamp model
schematic-view:
	mkdir -p build/schematic_view
	git describe --always --dirty > build/schematic_view/source.txt
	@for bench in $(SCHEMATIC_BENCHES); do \
		signoff sim signoff/himsa.toml $$bench --corner typ --schematic --samples 0 --out build/schematic_view/$$bench; \
	done
	$(PYTHON) scripts/schematic_view.py build/schematic_view doc/schematic_view.rst $(SCHEMATIC_BENCHES)

# Mismatch samples into doc/mismatch.rst: the loop bench at three corners and the start-up
# bench on 721 plates at two, MISMATCH_JOBS runs at a time. signoff sim exits 1 when a sample
# fails, so every run is made and the table lists what is missing.
MISMATCH_LOOP_CORNERS := typ slow_cold fast
MISMATCH_STARTUP_CORNERS := slow ff_wcs
MISMATCH_LOOP_SAMPLES := 30
MISMATCH_STARTUP_SAMPLES := 5
# cores for each signoff sim of the target
MISMATCH_JOBS ?= 2
mismatch: layout
	mkdir -p build/mismatch
	git describe --always --dirty > build/mismatch/source.txt
	@for corner in $(MISMATCH_LOOP_CORNERS); do \
		signoff sim signoff/sweeps/himsa_mismatch.toml loop_samples --corner $$corner --samples $(MISMATCH_LOOP_SAMPLES) --seed 0 -j $(MISMATCH_JOBS) --out build/mismatch/loop_$$corner; \
	done
	@for corner in $(MISMATCH_STARTUP_CORNERS); do \
		HIMSA_PLATES=721 signoff sim signoff/sweeps/himsa_mismatch.toml startup_samples --corner $$corner --samples $(MISMATCH_STARTUP_SAMPLES) --seed 0 -j $(MISMATCH_JOBS) --out build/mismatch/startup_$$corner; \
	done
	$(PYTHON) scripts/mismatch_table.py build/mismatch doc/mismatch.rst \
		$(foreach corner,$(MISMATCH_LOOP_CORNERS),loop:$(corner)) $(foreach corner,$(MISMATCH_STARTUP_CORNERS),startup:$(corner))

# Corner crossings on 721 plates, logs in build/crossings; never part of make check.
# Each run is its own target, so make -j4 crossings keeps four single-threaded runs going,
# the start-up runs first, and took about an hour for the first three corners.
CROSSING_CORNERS := fast_hot_low ss_bcs ff_wcs ss_bcs_cold_low
CROSSING_BENCHES := startup loop stage_pm bias
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),crossing-$(bench)-$(corner)))
crossings: $(CROSSING_RUNS)

crossing-%: layout
	scripts/crossing.sh $(word 1,$(subst -, ,$*)) $(word 2,$(subst -, ,$*))

clean:
	rm -rf build
