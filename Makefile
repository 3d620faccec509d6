SHELL := /bin/bash
VENV := build/venv
CONFIG := signoff/bfo_lo.toml
CORNER ?= tt
BAND ?= 0

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl gmid run test pytest signoff bench bad-inputs clean

all: build

# SET-UP
$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

build/rtl/lo_cal.vvp: rtl/lo_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/lo_cal.sv

rtl: build/rtl/lo_cal.vvp

build/gmid/fast.csv: sizing/gmid.py $(VENV)/.done
	python3 sizing/gmid.py --out build/gmid

gmid: build/gmid/fast.csv

build: $(VENV)/.done rtl gmid

# WHOLE-CIRCUIT CALIBRATION AT ONE CORNER
run: build
	set -o pipefail; signoff sim $(CONFIG) calib --corner $(CORNER) --samples 0 --at band=$(BAND) --out build/run | tee build/run.log
	@grep -E '^calib' build/run.log | tr ',' '\n' | grep -E 'code=|swing_mv=|f_ghz=|cycles=|power_mw=|fail='

# ONE BENCH AT ONE CORNER (make bench NAME=band CORNER=fast)
bench: build
	signoff sim $(CONFIG) $(NAME) --corner $(CORNER) --samples 0 --out build/bench/$(NAME)_$(CORNER)

# BAD INPUTS TO THE WHOLE CIRCUIT
bad-inputs: build
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at band=7 --at vref_offset=-1.0 --out build/bad/vref_low
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at band=7 --at en_drop=150e-9 --at tlim=300e-9 --out build/bad/en_drop
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at band=7 --at ibias_dc=0 --at ibias_r=1e12 --out build/bad/no_ibias
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at band=0 --at kick=0 --out build/bad/no_kick

# TESTS AND SIGN-OFF
pytest: build
	python3 -m pytest -q tests

signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
