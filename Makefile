PYTHON ?= python3
SIGNOFF ?= signoff
RINGS = guardring_small guardring_medium guardring_large
VARACTORS = varactor_small varactor_medium varactor_large

.PHONY: all views cells probes rings guard signoff test clean

all: views signoff

views:
	$(PYTHON) -m fringetank.build

cells:
	$(PYTHON) -m fringetank.build --commit

probes:
	$(PYTHON) -m fringetank.tech.probes

# every cell is checked before the target fails
rings: views
	status=0; for cell in $(RINGS); do \
		$(PYTHON) -m fringetank.checks.ring_net build/gds/$$cell.gds $$cell || status=1; \
	done; \
	$(MAKE) --no-print-directory guard || status=1; \
	exit $$status

# the guard rings of the varactors as built, without a rebuild
guard:
	$(PYTHON) -m fringetank.checks.guard_ring --net vss $(VARACTORS:%=build/gds/%.gds)

signoff: views
	$(SIGNOFF) run signoff/primitives.toml

test: rings
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/primitives.toml

clean:
	rm -rf build
