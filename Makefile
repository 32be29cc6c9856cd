# KRIAS build and sign-off

PYTHON ?= python3
VENV := build/venv
CONFIG := signoff/krias.toml
BENCHES := loop psrr ripple loadstep dc func trimsweep startup biasstart iq noise trim

.PHONY: all netlists typical test unit signoff clean

all: netlists typical

# regenerate the typed netlists from their scripts
netlists: circuits/krias_pass.spice

circuits/krias_pass.spice: circuits/krias_pass.py
	$(PYTHON) circuits/krias_pass.py

# every bench once at the typical corner
typical: netlists
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# unit tests, then the whole sign-off
test: unit signoff

# Python packages live in a venv under build/
$(VENV)/bin/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists $(VENV)/bin/pytest
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

clean:
	rm -rf build
