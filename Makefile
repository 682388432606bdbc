VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/chudsm.toml
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup aids modulator test signoff model sine floor plots gm timing transfer switches step crossings layout extracted layout-plot clean

all: test

# PYTHON ENVIRONMENT
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/installed

# SIMULATION AIDS
# The step guard caps the time step of the modulator decks after each clock edge, and the Newton
# watch, preloaded into ngspice, records the largest terminal voltage of any Newton iteration.
build/step_guard.osdi: benches/step_guard.va
	mkdir -p build
	openvaf $< -o $@

build/newton_watch.so: benches/newton_watch.c
	mkdir -p build
	cc -O2 -Wall -Werror -shared -fPIC -o $@ $< -ldl -lpthread

aids: build/step_guard.osdi build/newton_watch.so

# MAIN JOB AND TESTS
modulator: extracted
	$(SIGNOFF) sim $(CONFIG) modulator_run --corner typical

test: setup aids
	$(PYTHON) -m pytest -q tests

signoff: extracted
	$(SIGNOFF) run $(CONFIG)

# LOOP MODEL
model: extracted
	$(SIGNOFF) sim $(CONFIG) model --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out build/model

# RECORDED RUNS
# The transistor sine run takes about two and a half hours on one core.
sine: extracted
	$(SIGNOFF) sim $(CONFIG) sine --corner typical --samples 0 --out build/sine
	$(PYTHON) doc/plot_spectrum.py build/sine/spec/sine/typical build/model/spec/model/typical doc/spectrum.png

# The numerical floor of the modulator deck's settings, three ngspice runs at a time.
floor: extracted
	$(SIGNOFF) sim $(CONFIG) floor --corner typical --samples 0 --out build/floor

timing: extracted
	$(SIGNOFF) sim $(CONFIG) modulator_timing --corner typical

transfer: extracted
	$(SIGNOFF) sim $(CONFIG) transfer_minus_70 transfer_minus_47 transfer_minus_23 transfer_zero \
		transfer_plus_23 transfer_plus_47 transfer_plus_70 --corner typical,slow_cold --out build/transfer -j 4

gm: extracted
	$(SIGNOFF) sim $(CONFIG) gm_drift --corner typical,slow_cold,fast_hot --samples 0 -j 3 --out build/gm_drift

switches: extracted
	$(SIGNOFF) sim $(CONFIG) switches --corner slow_cold

step: extracted
	$(SIGNOFF) sim $(CONFIG) step --corner typical

crossings: extracted
	$(SIGNOFF) sim crossings/chudsm_crossings.toml startup gm_drift ota_ac ota_loop int1_settle comparator \
		clock_gen step modulator --corner slow_hot_low,fast_hot_low,fast_cold_high,slow_cold_high,slow_cold_fast_passives,fast_hot_slow_passives \
		--samples 0 -j 4 --out build/crossings

# LAYOUT
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py

extracted: setup layout aids
	$(SIGNOFF) extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice

plots:
	$(PYTHON) doc/plot_results.py sndr build/model doc/sndr_amplitude.png
	$(PYTHON) doc/plot_results.py transfer build/transfer doc/dc_transfer.png
	$(PYTHON) doc/plot_results.py gm build/gm_drift doc/gm_drift.png

layout-plot: layout
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

clean:
	rm -rf build
