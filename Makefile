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
ROUTED := build/flow/results/sky130hd/itd_counter/base/6_final.v
COUNTER_SPICE := build/flow/itd_counter.spice
# the counter's ports in the order of the RTL and the decks
COUNTER_PORTS := clk rst_n strobe cmp_a cmp_b window_d idle 'count[11:0]' overflow halt

.PHONY: all rtl tables typ corners mc layout flow test clean

all: rtl

rtl: build/rtl/itd_counter.vvp

build/rtl/itd_counter.vvp: rtl/itd_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) sizing/tables.py --out build/tables
	$(PYTHON) sizing/size.py --tables build/tables

# Count of one tone period with channel A leading, from the main testbench at the typical corner,
# on the drawn blocks as signoff/itd.toml simulates them. The count is printed whatever the row's
# verdict, which belongs to signoff run. Only a run that printed no count fails here.
typ: rtl $(GDS) $(MERGED)
	@$(PYTHON) benches/typ_count.py --itd=$(ITD) --tone=$(F)
	-signoff sim signoff/itd.toml main --corner typical --at itd=$(ITD) --at tone=$(F) --at orders=1 --out build/typ > build/typ.log 2>&1
	$(PYTHON) benches/typ_count.py build/typ || { cat build/typ.log; exit 1; }

# real-number model against the transistors on the main function, with its noisy events, typical
.PHONY: model
model: rtl $(GDS) $(MERGED)
	signoff sim signoff/itd.toml model --corner typical --out build/model

# block testbenches at the three corners and the crossings, recorded in doc/corners.rst
corners:
	$(PYTHON) benches/corners.py

# trim law under mismatch, 30 fixed-seed samples at typical, and the bias testbench at three corners
mc:
	signoff run benches/mc.toml -j 2 --out build/mc

# datasheet curves doc/curve_*.png: trim law, drift, skew and the model's count, runs in build/curves
.PHONY: datasheet
datasheet: $(GDS) $(MERGED)
	$(PYTHON) doc/curves.py

# drawn blocks: gdstk, the implant enclosure rules that signoff's decks leave out, then Magic DRC,
# netgen LVS and extraction through signoff
layout: $(GDS) $(MERGED) $(DRAWN:%=doc/layout_%.png)
	$(PYTHON) layout/implants.py $(GDS)
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc,lvs,pex; done

build/gds/%.gds: layout/%.py layout/sky130.py cells/%.spice
	$(PYTHON) $<

# Magic's netlist of the drawn bias (signoff extract), then its parallel devices merged
$(MERGED): build/gds/itd_bias.gds layout/merge_parallel.py signoff/itd_bias.toml
	signoff extract signoff/itd_bias.toml itd_bias
	$(PYTHON) layout/merge_parallel.py build/extracted/itd_bias.spice $@

doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# The counter through the stock OpenROAD flow, printing its slack and violations
flow:
	$(PYTHON) flow/run.py

# the routed counter as kit-cell transistors, for decks that include it
$(ROUTED): rtl/itd_counter.sv flow/config.mk flow/itd_counter.sdc flow/post_cts.tcl flow/pre_global_route.tcl \
		flow/pre_detail_route.tcl flow/run.py
	$(PYTHON) flow/run.py --route-only

$(COUNTER_SPICE): $(ROUTED) flow/to_spice.py
	$(PYTHON) flow/to_spice.py $< $@ --ports $(COUNTER_PORTS)

test: rtl $(GDS) $(MERGED) $(COUNTER_SPICE)
	$(PYTHON) layout/implants.py $(GDS)
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config; done

clean:
	rm -rf build
