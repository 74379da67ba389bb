# eldwell-pam build and test entry points

VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF := signoff/eldwell-pam.toml

# one thread a run: ngspice sets its own, and numpy would take every core
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: setup netlists bench lane test unit signoff plots clean

setup: $(VENV)/.ready

$(VENV)/.ready: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Prepared netlists (junction areas, wire load on every local net) that signoff simulates
NETLIST_SOURCES := $(wildcard circuits/*.sp) eldwell/netlist.py eldwell/spice.py
netlists: build/netlist/single/.ready build/netlist/double/.ready

build/netlist/%/.ready: $(NETLIST_SOURCES) | setup
	$(PY) -m eldwell.netlist --wires $* --out build/netlist/$*
	touch $@

# Main job: the typical corner characterised, trained by the logic and run as a transistor lane
lane: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(SIGNOFF) lane --corner tt

# One bench at one corner while designing: make bench B=strongarm CORNER=ss
B ?= channel
CORNER ?= tt
bench: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(SIGNOFF) $(B) --corner $(CORNER)

unit: setup netlists
	$(PY) -m pytest -q tests

# Sign-off runs every bench at every corner; the venv's python3 serves the command benches
signoff: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(SIGNOFF)
	@echo "== signoff/pending"
	@cat signoff/pending

# the unit tests take one core beside the sign-off run, whose lanes set the time
test:
	$(MAKE) --no-print-directory -j2 unit signoff

plots: setup
	$(PY) doc/plots/channel_loss.py

# The typical corner that the logic bench trains around, characterised again
# after any change to the files it was made from (the bench refuses it then)
.PHONY: logic-params
logic-params: setup netlists
	$(PY) benches/logic.py --characterise

# Estimate against neighbour skew over half a UI either way, on the model of one corner:
# make skew CORNER=ss, or with PARAMS=path/link_params.json to skip the characterisation
PARAMS ?=
.PHONY: skew
skew: setup netlists
	$(PY) benches/link.py --corner $(CORNER) --out build/model/skew_$(CORNER) \
		$(if $(PARAMS),--params $(PARAMS)) --sweep-skew doc/skew_$(CORNER).md

# Error-rate estimates at tt and ff on the model, outside CI, written to doc/estimates.md
# (sign-off runs the link bench at ss alone). Each corner is characterised again.
ESTIMATE_CORNERS := tt ff
.PHONY: estimates
estimates: setup netlists
	for corner in $(ESTIMATE_CORNERS); do \
		$(PY) benches/link.py --corner $$corner --out build/model/estimates_$$corner || exit 1; \
	done
	$(PY) -m eldwell.estimates --out doc/estimates.md $(foreach c,$(ESTIMATE_CORNERS),build/model/estimates_$(c))

# Transmitter model against the transistor driver at one corner, recorded in doc/tx_model_CORNER.md:
# make tx-model CORNER=ss (TX_MODEL_OUT to run elsewhere)
TX_MODEL_OUT ?= build/transmit/model_$(CORNER)

.PHONY: tx-model
tx-model: setup netlists
	$(PY) benches/driver_prbs.py --corner $(CORNER) --out $(TX_MODEL_OUT) \
		--against-model --record doc/tx_model_$(CORNER).md

clean:
	rm -rf build

# Crossed corners, outside CI: each block bench once at each corner of corners/crossed.toml
CROSSED_BENCHES := strongarm driver ser4to1 duty strobe impedance
CROSSED_CORES := 4

.PHONY: crossed
crossed: setup netlists
	PATH=$(abspath $(VENV))/bin:$$PATH $(PY) -m eldwell.crossed run --benches "$(CROSSED_BENCHES)" --cores $(CROSSED_CORES) --out build/crossed
	$(PY) -m eldwell.crossed doc --folder build/crossed --out doc/corners.md

# Lane characterisation and training at mismatch seeds 1 to 8, outside CI, one seed at a
# time with two ngspice runs: make seeds CORNER=ss (SEEDS_OUT to run elsewhere)
SEEDS_OUT ?= build/seeds/$(CORNER)

.PHONY: seeds
seeds: setup netlists
	-PATH=$(abspath $(VENV))/bin:$$PATH $(PY) -m eldwell.seeds run --corner $(CORNER) --out $(SEEDS_OUT) --parallel 1 --workers 2
	$(PY) -m eldwell.seeds doc --corner $(CORNER) --folder $(SEEDS_OUT) --out doc/seeds_$(CORNER).md \
		--command "make seeds CORNER=$(CORNER)"
