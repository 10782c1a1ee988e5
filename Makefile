PYTHON ?= python3

.PHONY: all views test signoff clean

all: views

views:
	$(PYTHON) -m pecan build

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/pecan.toml

clean:
	rm -rf build
