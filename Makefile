# Orcip: build, convert at typical, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/orcip_*.py))

.PHONY: all rtl layout convert test check signoff pending sweep-itest clean

all: rtl

rtl: build/rtl/orcip_counter.vvp

build/rtl/orcip_counter.vvp: rtl/orcip_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the drawn blocks: one KLayout script a block, each writing its GDS and its PNG
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/sg13g2.py
	$(KLAYOUT) $<

# whole converter at typical, 4.0 uA, mid trim
convert: rtl
	$(SIGNOFF) sim signoff/orcip.toml convert --corner tt --out build/convert

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the verdict is the last line of each
signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: test signoff pending

# test current against SUM from 0.40 to 0.70 V at the slow corner, and its leakage when off
sweep-itest:
	$(SIGNOFF) sim signoff/orcip.toml itest_sweep --corner slow --out build/sweep-itest

clean:
	rm -rf build
