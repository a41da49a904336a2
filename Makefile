SPEC := specs/dsm2.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: all gmid model budget allocation ota sizing netlists layout views test signoff montecarlo clean

all: gmid model budget ota netlists layout

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# One ngspice run per corner, side by side on the available cores
GMID := $(BUILD)/gmid/manifest.json
$(GMID): $(VENV)/installed $(SPEC) $(wildcard douse/gmid/*.py douse/spice/*.py) douse/circuits/mismatch.py douse/kit.py
	$(PYTHON) -m douse gmid $(SPEC) --out $(BUILD)/gmid

gmid: $(GMID)

# Behavioural loop: SNDR, the formula comparison, the swing check and the cascade mode
MODEL := $(BUILD)/model/model.md
$(MODEL): $(GMID) $(SPEC) $(wildcard douse/model/*.py)
	$(PYTHON) -m douse model $(SPEC) --tables $(BUILD)/gmid --out $(BUILD)/model

model: $(MODEL)

# Noise allocation: the budget record, both loops' trade of current against SNDR, and the thesis's case
BUDGET := $(BUILD)/budget/allocation.toml
$(BUDGET): $(GMID) $(SPEC) $(wildcard douse/budget/*.py douse/model/*.py douse/spice/*.py) signoff/dsm2.limits.toml
	$(PYTHON) -m douse budget $(SPEC) --tables $(BUILD)/gmid --out $(BUILD)/budget

budget: $(BUDGET)

# Copy the written record into the specification after a deliberate change; a test holds the two equal
allocation: budget
	$(PYTHON) -m douse.budget.build $(SPEC) $(BUDGET)

# OTA sizing: sizes, headroom at every corner and temperature, the pole-zero model and the sizing record
OTA := $(BUILD)/ota/sizing.toml
$(OTA): $(GMID) $(SPEC) $(wildcard douse/ota/*.py douse/spice/*.py) douse/budget/record.py douse/circuits/netlist.py
	$(PYTHON) -m douse ota $(SPEC) --tables $(BUILD)/gmid --out $(BUILD)/ota

ota: $(OTA)

# Copy the written record into the specification after a deliberate change; a test holds the two equal
sizing: ota
	$(PYTHON) -m douse.ota.build $(SPEC) $(OTA)

netlists: $(VENV)/installed
	$(PYTHON) -m douse netlists $(SPEC) --out $(BUILD)/netlists

layout: netlists
	$(PYTHON) -m douse layout $(SPEC) --out $(BUILD)/gds
	$(PYTHON) -m douse.layout.picture $(BUILD)/gds/*.gds

# Refresh the committed copies after a deliberate change; signoff compares them with each rebuild
views: netlists
	cp $(BUILD)/netlists/*.spice netlists/

test: $(VENV)/installed $(GMID)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/dsm2.toml

# Mismatch rows' benches with more samples, at the rows' own corners and temperatures and signoff's fixed seeds.
# The summary keeps sigma and range as signoff sim prints them and adds the mean of the sample runs.
SAMPLES ?= 300
CORES ?= 2
MONTECARLO := $(BUILD)/montecarlo
montecarlo: layout
	mkdir -p $(MONTECARLO)
	signoff sim signoff/dsm2.toml $$($(PYTHON) -m douse.montecarlo benches signoff/dsm2.toml) --samples $(SAMPLES) \
		-j $(CORES) --out $(MONTECARLO)/runs > $(MONTECARLO)/sim.log 2>&1 || { cat $(MONTECARLO)/sim.log; exit 1; }
	cat $(MONTECARLO)/sim.log
	$(PYTHON) -m douse.montecarlo summary $(MONTECARLO)/sim.log $(MONTECARLO)/runs --samples $(SAMPLES) \
		> $(MONTECARLO)/summary.tmp
	mv $(MONTECARLO)/summary.tmp $(MONTECARLO)/summary.md

clean:
	rm -rf $(BUILD)
