VENV := build/venv
PYTHON := $(VENV)/bin/python
SECOND := build/second
THIN := build/thin

.PHONY: all views second thin test signoff devices clean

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

# the thin arrangement with the committed periphery, signed off in drc, lvs, pex and lef as a variant
thin: $(VENV)/.installed
	rm -rf $(THIN)/sizing
	mkdir -p $(THIN)/sizing
	cp sizing/*.toml $(THIN)/sizing/
	cp tests/cases/sizing_thin/*.toml $(THIN)/sizing/
	$(PYTHON) -m pecan build --sizing $(THIN)/sizing --out $(THIN)

# device parameters of the hand equations, committed in pecan/devices.toml
devices: $(VENV)/.installed
	$(PYTHON) -m pecan.devices

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: views
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/pecan.toml

clean:
	rm -rf build
