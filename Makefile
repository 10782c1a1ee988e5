VENV := build/venv
PYTHON := $(VENV)/bin/python
SECOND := build/second
ROWS := build/rows

.PHONY: all views second rows test signoff devices size records clean

all: views

# ENVIRONMENT
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# VIEWS
views: $(VENV)/.installed
	$(PYTHON) -m pecan build

# narrow devices drawn as dogbones, signed off in drc and lvs as a variant
second: $(VENV)/.installed
	$(PYTHON) -m pecan build --sizing tests/cases/sizing_second --out $(SECOND)

# device parameters of the hand equations, committed in pecan/devices.toml
devices: $(VENV)/.installed
	$(PYTHON) -m pecan.devices

# the bitcell sizing of least drawn area, written to sizing/bitcell_8t.toml with its record under runs/;
# a design step, not run by CI
size: $(VENV)/.installed
	$(PYTHON) -m pecan size

# the offset bench's VREF network and the SAE load from the extracted latch and slice, recorded in
# runs/records.toml; signoff extracts and simulates
records: views
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m pecan.records

# the first arrangement, kept for comparison and signed off in drc and lvs as a variant
rows: $(VENV)/.installed
	$(PYTHON) -m pecan build --sizing tests/cases/sizing_rows --out $(ROWS)

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: views
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/pecan.toml

clean:
	rm -rf build
