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

.PHONY: all views cells probes rings guard signoff study curves carriers test clean

all: views signoff

# VENV
$(VENV)/installed: pyproject.toml
	$(BOOTSTRAP) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

views: $(INSTALLED)
	$(PYTHON) -m fringetank.build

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

# the guard rings of the varactors as built, without a rebuild
guard: $(INSTALLED)
	$(PYTHON) -m fringetank.checks.guard_ring --net vss $(VARACTORS:%=build/gds/%.gds)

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

signoff: views
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/vco.toml

# after the sign-off: realised Q of every run, the tuning bench against the osc bench where both
# ran, and one of its carriers against a plain transient (the carrier bench, which no row runs)
CORE_RUNS = build/signoff/vco/spec
test: rings
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/vco.toml
	$(PYTHON) -m fringetank.analysis.carriers --check $(CORE_RUNS)/osc $(CORE_RUNS)/tuning
	$(SIGNOFF) sim signoff/vco.toml carrier --corner tt --at l_tol=0.0 --out build/signoff/carrier
	$(PYTHON) -m fringetank.analysis.agree --osc $(CORE_RUNS)/osc $(CORE_RUNS)/tuning \
		--plain build/signoff/carrier/spec/carrier/tt_l_tol_0.0/run.log $(CORE_RUNS)/tuning/tt_l_tol_0.0/post.log

clean:
	rm -rf build
