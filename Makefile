PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all views cells probes signoff test clean

all: views signoff

views:
	$(PYTHON) -m fringetank.build

cells:
	$(PYTHON) -m fringetank.build --commit

probes:
	$(PYTHON) -m fringetank.tech.probes

signoff: views
	$(SIGNOFF) run signoff/primitives.toml

test: views
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run signoff/primitives.toml

clean:
	rm -rf build
