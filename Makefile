SHELL := /bin/bash
VENV := build/venv
CONFIG := signoff/bfo_lo.toml
SWEEPS := benches/sweeps.toml
CORNER ?= tt
BAND ?= 0
JOBS ?= $(shell nproc)

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build rtl gmid layout extract run test pytest signoff bench bad-inputs reference-range \
	khalf xco-width crossings times picture logic flow plots clean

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

# LAYOUT
# The core is drawn by the scripts in layout/ from the kit's device generators, then
# extracted by the sign-off tool and its parallel fingers merged for simulation.
LAYOUT_SOURCES := $(wildcard layout/*.py) cells/bfo_core.spice cells/bfo_pair.spice \
	cells/tail_dac.spice cells/band_bank.spice

build/layout/bfo_core.gds: $(LAYOUT_SOURCES) $(VENV)/.done
	python3 layout/bfo_core.py

layout: build/layout/bfo_core.gds

build/extracted/bfo_core_merged.spice: build/layout/bfo_core.gds layout/merge_parallel.py layout/varactor_cells.py
	signoff extract layout/extract.toml bfo_core
	python3 layout/varactor_cells.py build/layout/bfo_core.gds bfo_core build/extracted/bfo_core_varactors.json
	python3 layout/merge_parallel.py build/extracted/bfo_core.spice $@ --schematic cells/bfo_core.spice \
		--own build/extracted/bfo_core_varactors.json

extract: build/extracted/bfo_core_merged.spice

build: $(VENV)/.done rtl gmid extract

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

# REFERENCE TOLERANCE
# ibias 20% either side of 20 uA and vref 40 mV either side of vdd + 0.24 V, every
# combination, at the three corners and both band ends
REFERENCE_JOBS ?= $(JOBS)
reference-range: build
	mkdir -p build/sweeps
	set -o pipefail; signoff sim $(CONFIG) calib --corner tt,slow,fast --samples 0 --at band=0,7 \
		--at ibias_dc=16e-6,24e-6 --at vref_offset=0.20,0.28 -j $(REFERENCE_JOBS) \
		--out build/sweeps/reference | tee build/sweeps/reference.log

# SWEEPS OUTSIDE CI
# Their results are recorded in the README, failures too.
KHALF := 0.15,0.175,0.2,0.225,0.25,0.275,0.3,0.325,0.35,0.5,0.7
khalf: build
	signoff sim $(CONFIG) calib --corner tt --samples 0 --at band=0,4,7 --at khalf=$(KHALF) \
		-j $(JOBS) --out build/sweeps/khalf | tee build/sweeps/khalf.log

# Cross-coupled comparison outside CI. xco_ref's feed and pair leave its DAC at its
# compliance (about 2.0 mA even at code 31), so it runs at code 31 and the BFO at code 4,
# which gives the same tail current. First the BFO's pair fingers against its fixed MIM side
# (um), then in 0.1 um steps across each width's change of mode; the BFO with no fixed MIM;
# the cross-coupled oscillator's pair width with its resistor feed, its feed itself and its
# junction tied to vdd; the tail currents at the neighbouring codes; last, the chosen sizes
# and their neighbours held for 300 ns.
BFO_CODE := 4
XCO_CODE := 31
BFO_FINGERS := 3,4,5,6,8,10,12,16
BFO_SFIX := 1,2,3,3.5,4,4.5,5,6,7,8,10
BFO_EDGES := 3:7.2,7.4,7.6,7.8 4:6.2,6.4,6.6,6.8 5:5.2,5.4,5.6,5.8 6:5.2,5.4,5.6,5.8 \
	8:3.9,4.0,4.1,4.2 10:3.1,3.2,3.3,3.4 12:2.2,2.4,2.6,2.8
XCO_WIDTHS := 2.5,3,3.5,3.6,3.7,3.8,3.9,4,4.5,5,6,7,8
SWEEP = set -o pipefail; signoff sim $(SWEEPS)
xco-width: build
	mkdir -p build/sweeps
	$(SWEEP) bfo_width --corner tt --samples 0 --at code=$(BFO_CODE) --at fingers=$(BFO_FINGERS) \
		--at sfix=$(BFO_SFIX) -j $(JOBS) --out build/sweeps/bfo_width | tee build/sweeps/bfo_width.log
	set -o pipefail; for edge in $(BFO_EDGES); do \
	  signoff sim $(SWEEPS) bfo_width --corner tt --samples 0 --at code=$(BFO_CODE) --at fingers=$${edge%%:*} \
	    --at sfix=$${edge#*:} -j $(JOBS) --out build/sweeps/bfo_edge_$${edge%%:*} | tee build/sweeps/bfo_edge_$${edge%%:*}.log; \
	done
	$(SWEEP) bfo_width --corner tt --samples 0 --at code=$(BFO_CODE) --at fingers=4,12,16 --at fixed=0 \
		-j $(JOBS) --out build/sweeps/bfo_bare | tee build/sweeps/bfo_bare.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=$(XCO_CODE) --at npair=1 --at wfinger=$(XCO_WIDTHS) \
		-j $(JOBS) --out build/sweeps/xco_width_1 | tee build/sweeps/xco_width_1.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=$(XCO_CODE) --at npair=2,3,4 --at wfinger=4 \
		-j $(JOBS) --out build/sweeps/xco_width_n | tee build/sweeps/xco_width_n.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=$(XCO_CODE) --at wfinger=4,6 --at lfeed=0.5,1.5,3,6.5,9.5 \
		-j $(JOBS) --out build/sweeps/xco_feed | tee build/sweeps/xco_feed.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=$(XCO_CODE) --at tie=1 --at wfinger=4,5,6,7,8 \
		-j $(JOBS) --out build/sweeps/xco_tied | tee build/sweeps/xco_tied.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=16,24 --at wfinger=4 \
		-j $(JOBS) --out build/sweeps/xco_code | tee build/sweeps/xco_code.log
	$(SWEEP) bfo_width --corner tt --samples 0 --at code=3,5,16 --at fingers=8 --at sfix=4.1 \
		-j $(JOBS) --out build/sweeps/bfo_code | tee build/sweeps/bfo_code.log
	$(SWEEP) bfo_width --corner tt --samples 0 --at code=$(BFO_CODE) --at fingers=8 --at sfix=4,4.1,4.5,5 \
		--at tstop=300e-9 -j $(JOBS) --out build/sweeps/bfo_hold | tee build/sweeps/bfo_hold.log
	$(SWEEP) xco_width --corner tt --samples 0 --at code=$(XCO_CODE) --at wfinger=3.7,3.8,4 --at tstop=300e-9 \
		-j $(JOBS) --out build/sweeps/xco_hold | tee build/sweeps/xco_hold.log

CROSSINGS := slow_cold,fast_hot_low,fast_rc_high_cold,fast_rc_high_hot,slow_rc_low_cold,slow_rc_low_hot
crossings: build
	mkdir -p build/sweeps
	set -o pipefail; for bench in core detector startup tail; do \
	  signoff sim $(SWEEPS) $$bench --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/sweeps/crossings_$$bench | tee build/sweeps/crossings_$$bench.log; \
	done

# BENCH TIMES
# Each bench once, alone and on one core, at typical; prints its CPU and wall time.
times: build
	python3 benches/times.py signoff/bfo_lo.toml signoff/bfo_core.toml

# LOGIC BENCH AND STOCK FLOW
logic: build
	python3 benches/logic.py

flow:
	python3 flow/run_flow.py

# DATASHEET PLOTS
# From the run folders of a whole sign-off run, named by RUN_LABEL in every figure.
SIGNOFF_DIR ?= build/signoff/bfo_lo
plots: $(VENV)/.done
	python3 doc/plots.py --signoff-dir $(SIGNOFF_DIR) --run-label "$(RUN_LABEL)"

# LAYOUT PICTURE FOR THE DATASHEET
picture: build/layout/bfo_core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/bfo_core.gds doc/bfo_core_layout.png --width 320 --height 1200

# TESTS AND SIGN-OFF
pytest: build
	python3 -m pytest -q tests

# The configurations run side by side, each logging to build/NAME.signoff.log, which is
# printed once all have ended.
signoff: build
	@status=0; pids=""; logs=""; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/$$(basename $$config .toml).signoff.log; logs="$$logs $$log"; \
	  signoff run $$config -j $(JOBS) > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $$logs; do echo "== $$log"; cat $$log; done; exit $$status

test: pytest signoff

clean:
	rm -rf build
