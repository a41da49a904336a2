SPEC := specs/dsm2.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build

.PHONY: all netlists layout test signoff clean

all: netlists layout

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlists: $(VENV)/installed
	$(PYTHON) -m douse netlists $(SPEC) --out $(BUILD)/netlists

layout: netlists
	$(PYTHON) -m douse layout $(SPEC) --out $(BUILD)/gds

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/dsm2.toml

clean:
	rm -rf $(BUILD)
