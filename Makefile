PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup netlists layout hbm test signoff pytest windows plots layout-plot crossings clean sensitivity model datasheet-plots

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: build/layout/rail_clamp.gds
	$(PYTHON) scripts/gen_netlists.py

# Drawn blocks: one Magic script each, written into build/layout
BLOCKS := rc_detector trigger_driver clamp_array
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/rail_clamp.gds build/layout/rail_clamp.lef

# Each script runs in a folder of its own, where Magic leaves the generated
# device cells, and writes BLOCK.gds there.
build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< </dev/null
	test -s build/layout/$*/$*.gds
	$(PYTHON_EXE) scripts/kit_layers.py build/layout/$*/$*.gds
	cp build/layout/$*/$*.gds $@

# The macro reads the three written leaves as they are and draws only the
# wiring between them and the pins; its script also writes the LEF.
build/layout/rail_clamp.gds: $(BLOCKS:%=build/layout/%.gds)

build/layout/rail_clamp.lef: build/layout/rail_clamp.gds
	cp build/layout/rail_clamp/rail_clamp.lef $@

# Main job: the HBM bench at the typical corner
hbm: setup layout
	signoff sim signoff/rail_clamp.toml hbm --corner typ --samples 0

test: setup layout signoff pytest

# The real-number model's parameters at one corner (CORNER=typ by default):
# the block runs, the fit in build/model/spec/model/CORNER/rail_clamp_fit.svh,
# and the model's runs under Icarus and Verilator
CORNER ?= typ
model: setup layout
	signoff sim signoff/rail_clamp.toml model --corner $(CORNER) --samples 0 --out build/model

# Every configuration, whole, side by side: the main configuration's benches
# fill the cores for twenty minutes, and the leaves and the half-gain
# configuration, a few minutes each, run beside it instead of after it. Each
# writes its own log, printed in turn once all have ended; SIGNOFF FAIL or
# ERROR in any of them stops here.
signoff:
	@mkdir -p build/ci
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/ci/$$(basename $$config .toml).log; done; \
	test $$status -eq 0
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Design windows and plots; outside CI, results recorded in doc/design_notes.md
windows: setup
	$(PYTHON) scripts/windows.py

plots: setup
	$(PYTHON) scripts/plot_trigger.py

# The datasheet's plots, from the run folders that make test leaves
datasheet-plots: setup
	$(PYTHON) scripts/plot_datasheet.py --runs build/signoff/rail_clamp/spec --out doc

layout-plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py

clean:
	rm -rf build spec

# Crossings of the specification's ranges, once outside CI; results go in doc/design_notes.md.
# signoff sim holds every row at the corner asked for, typ-only limits too, so
# missed rows are printed for reading and only a run with no figures stops here.
CROSSINGS := ss_hot ff_low_hot ff_wcs_hot ss_bcs_cold
CROSSING_BENCHES := hbm hbm_powered hbm_en hbm_en_high hbm_rearm hbm_repeat ramp power_cycle overshoot live live_ilim standby tlp lnpn_cell
crossings: setup
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		out=$$(signoff sim crossings/rail_clamp_crossings.toml $$bench --corner $$corner --samples 0); \
		echo "$$out" | grep "^$$bench \|^row .*missed"; \
		echo "$$out" | grep -q "^$$bench $$corner[^:]*: [a-z_0-9]*=[-0-9.e]*" || exit 1; \
	done; done

# Benches on copies of the lnpn model with gain or rcon changed, outside CI.
# SENSITIVITY_JOBS sets the signoff runs at once (2 by default), and
# SENSITIVITY_ARGS can narrow the run, for example "--benches hbm,tlp --corners typ".
sensitivity: setup
	$(PYTHON) scripts/sensitivity.py $(SENSITIVITY_ARGS)
