#------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets for llaclk
#------------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
VENV     ?= build/venv
VPY      := $(VENV)/bin/python
CONFIG   := signoff/llaclk.toml
TANK     := signoff/vco_core.toml
LAYOUT   := build/layout/vco_core.gds
RUN      := build/signoff/llaclk
TANK_RUN := build/signoff/vco_core
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test tables layout sw flow signoff sim logic logic-table plots results cpu datasheet crossings lock-whole lock clean

all: tables signoff

# Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

venv: $(VENV)/.done

# Tests of the project's own measurement code
test: venv
	$(VPY) -m pytest -q tests

# gm/ID and inverter delay tables
tables: venv
	$(VPY) tools/gmid.py --pdk-root $(PDK_ROOT)
	$(VPY) tools/delay.py --pdk-root $(PDK_ROOT)

# Drawn tank
layout: venv
	$(VPY) layout/vco_core.py $(LAYOUT)

# C bring-up library
SW_LIB := build/sw/libllaclk.so
$(SW_LIB): sw/llaclk.c sw/llaclk.h
	mkdir -p $(dir $@)
	gcc -std=c11 -O2 -Wall -Wextra -Werror -fPIC -shared -o $@ sw/llaclk.c

sw: $(SW_LIB)

# Logic through the stock OpenROAD flow, outside the sign-off
flow:
	flow/flow.sh build/flow

# Whole sign-off run: the drawn tank's own configuration beside the loop's
signoff: venv layout
	signoff run -j 8 $(TANK) > build/signoff-tank.log 2>&1 & tank=$$!; \
	signoff run -j 48 $(CONFIG); loop=$$?; \
	wait $$tank; status=$$?; cat build/signoff-tank.log; \
	test $$loop -eq 0 -a $$status -eq 0

# One bench at one corner while designing: make sim BENCH=vco CORNER=tt
BENCH  ?= vco
CORNER ?= tt
sim: venv layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Logic bench and reset test on their own
logic: venv
	signoff sim $(CONFIG) logic

# Logic bench tuning table from the last sign-off run's model bench at tt
logic-table: venv
	$(VPY) tools/record_logic_table.py $(RUN)/spec/model/tt/blocks/measurements.json \
		tests/cases/logic_table_tt.json

# Plots from the last sign-off run, the lock from a whole transistor run
WHOLE       ?= build/whole
LOCK_CORNER ?= tt
NOISE_CORNER ?= ss_hot
plots: venv
	$(VPY) tools/plot_tuning.py $(RUN)/spec/vco/tt/tuning.csv doc/plots/tuning.png
	$(VPY) tools/plot_lock.py $(WHOLE)/$(LOCK_CORNER)/spec/whole/$(LOCK_CORNER)/lock.csv \
		doc/plots/lock_$(LOCK_CORNER).png $(LOCK_CORNER)
	$(VPY) tools/plot_noise.py $(RUN)/spec/model/$(NOISE_CORNER)/noise/phase_noise.csv \
		$(NOISE_CORNER) doc/plots/phase_noise.png
	$(VPY) tools/plot_layout.py $(LAYOUT) doc/plots/layout.png

# Corner crossings, once outside CI: each block's shortest bench
CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
crossings: venv layout
	signoff sim tests/crossings/crossings.toml vco gate pump model \
		--corner $(CROSSINGS) --samples 2 --out build/crossings

# Whole transistor lock from the preset at one corner, outside CI
lock-whole: venv layout
	signoff sim tests/whole/whole.toml whole --corner $(CORNER) --out $(WHOLE)/$(CORNER)

# README results table from the last sign-off run
results: venv
	$(VPY) tools/results_table.py $(RUN) $(TANK_RUN) README.md

# Core-seconds of the last sign-off run by bench, corner and fault
cpu: venv
	$(VPY) tools/cpu_table.py $(RUN) $(TANK_RUN)

# Datasheet tables from the last sign-off run
datasheet: venv
	$(VPY) tools/datasheet.py $(RUN) $(TANK_RUN) doc/datasheet.rst

lock:
	signoff lock

clean:
	rm -rf build
