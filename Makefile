VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/chudsm.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup modulator test signoff timing switches step clean

all: test

# PYTHON ENVIRONMENT
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/installed

# MAIN JOB AND TESTS
modulator: setup
	$(SIGNOFF) sim $(CONFIG) modulator --corner typical

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# RECORDED RUNS
timing: setup
	$(SIGNOFF) sim $(CONFIG) modulator_timing --corner typical

switches: setup
	$(SIGNOFF) sim $(CONFIG) switches --corner slow_cold

step: setup
	$(SIGNOFF) sim $(CONFIG) step --corner typical

clean:
	rm -rf build
