# Build, simulate and sign off the ITD front end.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
ITD ?= 20u
F ?= 5k
# KLayout's Python draws the layout plots
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN := itd_buf itd_idle itd_ring itd_bias
GDS := $(DRAWN:%=build/gds/%.gds)
# the drawn bias with its parallel fingers and units merged, for the system testbenches
MERGED := build/extracted/itd_bias.merged.spice

.PHONY: all rtl tables typ corners mc layout test clean

all: rtl

rtl: build/rtl/itd_counter.vvp

build/rtl/itd_counter.vvp: rtl/itd_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) sizing/tables.py --out build/tables
	$(PYTHON) sizing/size.py --tables build/tables

# Count of one tone period with channel A leading, from the main testbench at the typical corner.
# The count is printed whatever the row's verdict, which belongs to signoff run. Only a run that
# printed no count fails here.
typ: rtl
	-signoff sim signoff/itd.toml main --corner typical --at itd=$(ITD) --at tone=$(F) --out build/typ > build/typ.log 2>&1
	$(PYTHON) benches/typ_count.py build/typ || { cat build/typ.log; exit 1; }

# block testbenches at the three corners and the crossings, recorded in doc/corners.rst
corners:
	$(PYTHON) benches/corners.py

# trim law under mismatch, 30 fixed-seed samples at typical, and the bias testbench at three corners
mc:
	signoff run benches/mc.toml -j 2 --out build/mc

# drawn blocks: gdstk, then Magic DRC, netgen LVS and extraction through signoff
layout: $(GDS) $(MERGED) $(DRAWN:%=doc/layout_%.png)
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs,pex; done

build/gds/%.gds: layout/%.py layout/sky130.py cells/%.spice
	$(PYTHON) $<

# Magic's netlist of the drawn bias (signoff extract), then its parallel devices merged
$(MERGED): build/gds/itd_bias.gds layout/merge_parallel.py signoff/itd_bias.toml
	signoff extract signoff/itd_bias.toml itd_bias
	$(PYTHON) layout/merge_parallel.py build/extracted/itd_bias.spice $@

doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

test: rtl $(GDS) $(MERGED)
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config; done

clean:
	rm -rf build
