BOOTSTRAP ?= python3
VENV = $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python3
SIGNOFF ?= signoff
RINGS = guardring_small guardring_medium guardring_large
VARACTORS = varactor_small varactor_medium varactor_large

# The folder of PYTHON goes first on PATH, because signoff runs the benches'
# post commands as plain python3. Both are handed down, so the nested make in
# signoff's copy of the project uses this interpreter and builds no venv there.
export PYTHON
export PATH := $(if $(filter /%,$(PYTHON)),$(abspath $(dir $(PYTHON))):)$(PATH)

ifeq ($(PYTHON),$(VENV)/bin/python3)
INSTALLED = $(VENV)/installed
endif

.PHONY: all views pex references compare cells probes rings guard signoff study curves carriers test clean

all: pex signoff

# VENV
$(VENV)/installed: pyproject.toml
	$(BOOTSTRAP) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(INSTALLED)
	$(PYTHON) -m fringetank.build

# the core's own extraction, the netlist that signoff/vco.toml signs off: Magic's c and rc netlists of
# the GDS, reduced to merged fingers, joined 0.35 um chains and a few wire resistors on the tank's path
KEPT = tank vss xbank_d0 xbank_d1 xbank_d2
APART = xbank_d0 xbank_d1 xbank_d2
FOCUS = xbank_d0,xbank_d1,xbank_d2
pex: views
	$(PYTHON) -m fringetank.extraction extract build/gds/vco_core.gds vco_core --mode rc --out build/pex
	$(PYTHON) -m fringetank.extraction reduce build/pex/vco_core.c.spice --rc build/pex/vco_core.rc.spice \
		--schematic build/spice/vco_core.spice --keep $(KEPT) --apart $(APART) --focus vss=$(FOCUS) \
		-o build/pex/vco_core.spice

# Magic's own extractions of the core as references: c alone, and rc in full on the kept nets
references: pex
	$(PYTHON) -m fringetank.extraction reduce build/pex/vco_core.c.spice --schematic build/spice/vco_core.spice \
		--reference -o build/pex/vco_core.reference_c.spice
	$(PYTHON) -m fringetank.extraction reduce build/pex/vco_core.c.spice --rc build/pex/vco_core.rc.spice \
		--schematic build/spice/vco_core.spice --keep $(KEPT) --reference --quick 1e-12 \
		-o build/pex/vco_core.reference_rc.spice

# the project's extraction against Magic's at tt, codes 0 and 7 at 0.3 V of tune
compare: references
	$(PYTHON) -m fringetank.analysis.compare

cells: $(INSTALLED)
	$(PYTHON) -m fringetank.build --commit

probes: $(INSTALLED)
	$(PYTHON) -m fringetank.tech.probes

# every cell is checked before the target fails
rings: views
	status=0; for cell in $(RINGS); do \
		$(PYTHON) -m fringetank.checks.ring_net build/gds/$$cell.gds $$cell || status=1; \
	done; \
	$(MAKE) --no-print-directory guard || status=1; \
	exit $$status

# the guard rings of the varactors and of the core as built, without a rebuild
guard: $(INSTALLED)
	$(PYTHON) -m fringetank.checks.guard_ring --net vss $(VARACTORS:%=build/gds/%.gds) build/gds/vco_core.gds

# the varactor section study: the cvmap bench at three corners, then its tables and plot
STUDY_CORNERS = tt ss_cold ff_hot
study: views
	for corner in $(STUDY_CORNERS); do \
		$(SIGNOFF) sim signoff/primitives.toml cvmap --corner $$corner || exit 1; \
		mkdir -p build/study/cvmap/$$corner; \
		cp build/signoff/primitives.sim.cvmap/spec/cvmap/$$corner/cvmap_table.txt build/study/cvmap/$$corner/ || exit 1; \
	done
	$(PYTHON) -m fringetank.analysis.sections build/study/cvmap doc/varactor_sections

# the tuning curves against the section study, from the last sign-off's tuning runs and the study's tables
curves: $(INSTALLED)
	$(PYTHON) -m fringetank.analysis.curves build/signoff/vco/spec/tuning build/study/cvmap doc/varactor_sections

# the carrier table from the tuning bench's last signoff run, and the deck parameter made from it
carriers: $(INSTALLED)
	$(PYTHON) -m fringetank.analysis.carriers build/signoff/vco/spec/tuning

signoff: pex
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/vco.toml

# after the sign-off: realised Q of every run, the tuning bench against the osc bench where both
# ran, and one of its carriers against a plain transient (the carrier bench, which no row runs).
# The comparison of the core's extraction with Magic's runs beside the rest, and its result is
# read at the end; it fails the target like any other step.
CORE_RUNS = build/signoff/vco/spec
test: rings references
	rm -f build/compare.txt; \
	$(PYTHON) -m fringetank.analysis.compare > build/compare.txt 2>&1 & compare=$$!; \
	status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(SIGNOFF) run signoff/primitives.toml || status=1; \
	$(SIGNOFF) run signoff/vco.toml || status=1; \
	$(PYTHON) -m fringetank.analysis.carriers --check $(CORE_RUNS)/osc $(CORE_RUNS)/tuning || status=1; \
	$(SIGNOFF) sim signoff/vco.toml carrier --corner tt --at l_tol=0.0 --out build/signoff/carrier || status=1; \
	$(PYTHON) -m fringetank.analysis.agree --osc $(CORE_RUNS)/osc $(CORE_RUNS)/tuning \
		--plain build/signoff/carrier/spec/carrier/tt_l_tol_0.0/run.log \
		$(CORE_RUNS)/tuning/tt_l_tol_0.0/post.log || status=1; \
	wait $$compare || status=1; \
	echo "=== comparison of the core's extraction with Magic's"; cat build/compare.txt; \
	exit $$status

clean:
	rm -rf build
