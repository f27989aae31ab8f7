# ============================================================================
# Makefile    set-up, lane run and tests of tuslockrx
# ============================================================================
# A bench piped through tee must still fail the recipe.
SHELL       := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
PYTHON      := .venv/bin/python
CONFIG      := signoff/tuslockrx.toml
ILO_CONFIG  := signoff/tuslockrx_ilo.toml
SIMDIR      := build/signoff/tuslockrx.sim.lane/spec/lane/tt
CORNER      ?= tt

# One thread for each numerical library, as for each ngspice run: the model's
# small arrays gain nothing from more, and idle threads spin on shared cores.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS      := 1

.PHONY: setup layout lane model frontend logic mutants flow ilo crossed density settle energy startup stage channel test pytest signoff pending clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Drawn block: ring, ring_dac and pulse_gen into build/gds
# ----------------------------------------------------------------------------
# Magic's extraction (signoff extract) writes a device for each finger; the
# benches simulate it with parallel fingers merged (layout/merge.py).
DRAWN := ring ring_dac pulse_gen
layout: setup
	$(PYTHON) layout/ilo.py --png build/gds/layout_ilo.png
	signoff extract layout/extract.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice; done

# ----------------------------------------------------------------------------
# Main job: the typical lane on transistors
# ----------------------------------------------------------------------------
# The eye is copied whatever the rows say, and the recipe still fails when one misses.
lane: layout
	mkdir -p build
	status=0; signoff sim $(CONFIG) lane --corner $(CORNER) | tee build/lane_$(CORNER).txt || status=$$?; \
	cp build/signoff/tuslockrx.sim.lane/spec/lane/$(CORNER)/eye.png doc/eye_$(CORNER).png; \
	exit $$status

ilo: layout
	signoff sim $(ILO_CONFIG) ilo --corner $(CORNER) | tee build/ilo_$(CORNER).txt

model: layout
	mkdir -p build
	signoff sim $(CONFIG) model --corner $(CORNER) | tee build/model_$(CORNER).txt

frontend: layout
	mkdir -p build
	signoff sim $(CONFIG) frontend --corner $(CORNER) | tee build/frontend_$(CORNER).txt

logic: setup
	mkdir -p build
	signoff sim $(CONFIG) logic | tee build/logic.txt

# Planted logic bugs, outside CI: every one must fail the logic bench
mutants: setup
	mkdir -p build
	$(PYTHON) benches/logic/mutants.py | tee build/mutants.txt

flow: setup
	mkdir -p build
	signoff sim $(CONFIG) flow | tee build/flow.txt

# Crossed corners, outside CI: the short block benches at each crossing
CROSSED := ss_cold sf_cold ff_hot_low ff_hot_high ss_low_rc ff_high_rc
crossed: layout
	mkdir -p build/crossed
	for corner in $(CROSSED); do \
	  signoff sim benches/crossed/crossed.toml blocks --corner $$corner --out build/crossed/out_$$corner | tee build/crossed/$$corner.txt; \
	done

# Ring stage candidates, outside CI: the one-stage bench at every corner and
# each candidate's current span
STAGE_CORNERS := tt ss ff ss_cold ff_hot_low sf_cold
stage: setup
	mkdir -p build/stage
	for corner in $(STAGE_CORNERS); do \
	  signoff sim benches/stage/stage.toml stage --corner $$corner --out build/stage/out_$$corner | tee build/stage/$$corner.txt; \
	done
	$(PYTHON) benches/stage/run.py table $(STAGE_CORNERS:%=build/stage/%.txt) | tee build/stage/table.txt

density: layout
	mkdir -p build/density
	for corner in tt ss ff; do \
	  signoff sim benches/density/density.toml density --corner $$corner --out build/density/out_$$corner | tee build/density/$$corner.txt; \
	done

# Energy per bit of each block group in the stress lane, outside CI
energy: layout
	mkdir -p build/energy
	for corner in tt ss ff; do \
	  signoff sim benches/energy/energy.toml energy --corner $$corner --out build/energy/out_$$corner | tee build/energy/$$corner.txt; \
	done

# DAC settling after the search's code steps, outside CI
settle: layout
	mkdir -p build/settle
	for corner in tt ss ff; do \
	  signoff sim benches/settle/settle.toml settle --corner $$corner --out build/settle/out_$$corner | tee build/settle/$$corner.txt; \
	done

# CAL's first window after power-up, rst_n released at several times after
# the supply ramp, outside CI
startup: layout
	mkdir -p build/startup
	for corner in tt ss ff; do \
	  signoff sim benches/startup/startup.toml startup --corner $$corner --out build/startup/out_$$corner | tee build/startup/$$corner.txt; \
	done

channel: setup
	$(PYTHON) channel/gen_channel.py

# ----------------------------------------------------------------------------
# Tests: own tests beside the whole sign-off
# ----------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# The drawn block's configuration runs beside the lane's, its report printed
# after the lane's; either verdict failing fails the target.
define SIGNOFF_BOTH
status=0; ilo=0; \
signoff run $(ILO_CONFIG) > build/signoff_ilo.txt 2>&1 & ilo_pid=$$!; \
signoff run $(CONFIG) || status=$$?; \
wait $$ilo_pid || ilo=$$?; \
echo "----- $(ILO_CONFIG) -----"; cat build/signoff_ilo.txt; \
echo "----- signoff/pending -----"; cat signoff/pending
endef

signoff: layout
	@$(SIGNOFF_BOTH); \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$ilo

# The tests run beside sign-off, their output printed after it, so that on a
# machine of two cores neither waits for the other.
test: setup layout
	@$(PYTHON) -m pytest -q tests > build/pytest.txt 2>&1 & test_pid=$$!; \
	$(SIGNOFF_BOTH); \
	tests=0; wait $$test_pid || tests=$$?; \
	echo "----- pytest -----"; cat build/pytest.txt; \
	if [ $$tests -ne 0 ]; then exit $$tests; fi; \
	if [ $$status -ne 0 ]; then exit $$status; fi; exit $$ilo

clean:
	rm -rf build
