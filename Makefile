# ============================================================================
# Makefile    set-up, lane run and tests of tuslockrx
# ============================================================================
# A bench piped through tee must still fail the recipe.
SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON      := .venv/bin/python
CONFIG      := signoff/tuslockrx.toml
SIMDIR      := build/signoff/tuslockrx.sim.lane/spec/lane/tt
CORNER      ?= tt

.PHONY: setup lane model logic crossed channel test pytest signoff pending clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Main job: the typical lane on transistors
# ----------------------------------------------------------------------------
lane: setup
	mkdir -p build
	signoff sim $(CONFIG) lane --corner $(CORNER) | tee build/lane_$(CORNER).txt
	cp build/signoff/tuslockrx.sim.lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png

model: setup
	mkdir -p build
	signoff sim $(CONFIG) model --corner $(CORNER) | tee build/model_$(CORNER).txt

logic: setup
	mkdir -p build
	signoff sim $(CONFIG) logic | tee build/logic.txt

# Crossed corners, outside CI: the short block benches at each crossing
CROSSED := ss_cold sf_cold ff_hot_low ff_hot_high ss_low_rc ff_high_rc
crossed: setup
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  signoff sim benches/crossed/crossed.toml blocks --corner $$corner --out build/crossed/out_$$corner | tee build/crossed/$$corner.txt; \
	done

channel: setup
	$(PYTHON) channel/gen_channel.py

# ----------------------------------------------------------------------------
# Tests: own tests, then the whole sign-off
# ----------------------------------------------------------------------------
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "----- signoff/pending -----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
