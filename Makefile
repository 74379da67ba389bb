# eldwell-pam build and test entry points

VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff/eldwell-pam.toml

.PHONY: setup lane test unit signoff plots clean

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Main job: the transistor lane at the typical corner with the committed codes
lane: setup
	$(PY) benches/lane.py --corner tt

unit: setup
	$(PY) -m pytest -q tests

# Sign-off runs every bench at every corner; the venv's python3 serves the command benches
signoff: setup
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(SIGNOFF)
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

plots: setup
	$(PY) doc/plots/channel_loss.py

clean:
	rm -rf build
