#------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets for llaclk
#------------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
VENV     ?= build/venv
VPY      := $(VENV)/bin/python
CONFIG   := signoff/llaclk.toml
RUN      := build/signoff/llaclk
export PYTHONPATH := $(CURDIR)/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test tables signoff sim plots results lock clean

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

# Whole sign-off run
signoff: venv
	signoff run $(CONFIG)

# One bench at one corner while designing: make sim BENCH=vco CORNER=tt
BENCH  ?= vco
CORNER ?= tt
sim: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Plots from the last sign-off run
plots: venv
	$(VPY) tools/plot_tuning.py $(RUN)/spec/vco/tt/tuning.csv doc/plots/tuning.png
	$(VPY) tools/plot_lock.py $(RUN)/spec/loop/tt/lock.csv doc/plots/lock_tt.png

# README results table from the last sign-off run
results: venv
	$(VPY) tools/results_table.py $(RUN) README.md

lock:
	signoff lock

clean:
	rm -rf build
