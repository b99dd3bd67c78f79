# Orcip: build, convert at typical, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/orcip_*.py))
MERGED := $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUTS))

SWEEPS := sweeps/orcip_sweeps.toml
CROSSINGS := ss_cold_bcs,ff_hot_low_bcs,ff_hot_low_wcs,ff_hot_wcs

.PHONY: all rtl layout merged rules convert convert8 test check signoff pending sweep-itest crossings step overload packet-codes packet-mismatch packet-injection noise plots clean

all: rtl

rtl: build/rtl/orcip_counter.vvp

build/rtl/orcip_counter.vvp: rtl/orcip_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the drawn blocks: one KLayout script a block, each writing its GDS and its PNG
layout: $(LAYOUTS)

# each script holds its own placement and wire tables and reads no schematic
build/gds/%.gds: layout/%.py layout/sg13g2.py
	$(KLAYOUT) $<

# Magic's netlist of each drawn block with the fingers of each transistor merged, which the
# whole-core benches simulate (signoff/orcip.toml)
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# LU.b part by part and the wide-line spacings on every drawn block
rules: layout
	$(PYTHON) layout/rules.py $(LAYOUTS)

# whole converter at typical, 4.0 uA, mid trim
convert: rtl merged
	$(SIGNOFF) sim signoff/orcip.toml convert --corner tt --out build/convert

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the verdict is the last line of each
signoff: rtl layout merged
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test rules signoff pending

# test current against SUM from 0.40 to 0.70 V at the slow corner, and its leakage when off
sweep-itest:
	$(SIGNOFF) sim signoff/orcip.toml itest_sweep --corner slow --out build/sweep-itest

# each block's shortest bench at the crossings of the ranges (doc/crossings.rst)
crossings: rtl merged
	$(SIGNOFF) sim $(SWEEPS) comparator oneshot packet stability testcurrent --corner $(CROSSINGS) --out build/crossings

# zero input with a 3 sigma OTA offset, then a step to 0.5 uA at a window start, in each mode at
# both MIM corners (slow: wcs passives, fast: bcs), trimmed
step: rtl merged
	$(SIGNOFF) sim $(SWEEPS) step step8 --corner slow_trimmed,fast_trimmed --out build/step

# the whole converter in 8-bit mode at typical, 4.0 uA, with the trim chosen at typical: the second valid window
convert8: rtl merged
	$(SIGNOFF) sim $(SWEEPS) convert8 --corner tt_trimmed --out build/convert8

# the packet's width and SUM budgets at each of the 64 trim codes, with the integrator at 7.5 uA
packet-codes: rtl merged
	$(SIGNOFF) sim $(SWEEPS) packet_every_code --corner tt,slow,fast -j 3 --out build/packet-codes

# the packet switches' own charge into SUM and the offset's charge, at the trim code
packet-injection: rtl merged
	$(SIGNOFF) sim $(SWEEPS) packet_injection --corner tt,slow,fast --out build/packet-injection

# the trim's steps in 30 mismatch samples of the packet at typical
packet-mismatch: rtl merged
	$(SIGNOFF) sim sweeps/orcip_packet_sweeps.toml packet_codes --corner tt -j 3 --out build/packet-mismatch

# 1.5 and 2 times full scale for a window, then back to 4.0 uA at a window start
overload: rtl merged
	$(SIGNOFF) sim $(SWEEPS) overload --corner tt_trimmed,slow_trimmed,fast_trimmed --at over=8u,12u --out build/overload

clean:
	rm -rf build

# the front end's input-referred current noise at typical, an estimate from .noise
noise: rtl merged
	$(SIGNOFF) sim $(SWEEPS) noise --corner tt --out build/noise

# the datasheet's curves (doc/plots) from the last whole sign-off run of signoff/orcip.toml
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "matplotlib==3.10.0"
	$(PYTHON) scripts/datasheet_plots.py build/signoff/orcip/spec doc/plots tt
