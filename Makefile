# Build, simulate and sign off the ITD front end.

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
ITD ?= 20u
F ?= 5k

.PHONY: all rtl tables typ test clean

all: rtl

rtl: build/rtl/itd_counter.vvp

build/rtl/itd_counter.vvp: rtl/itd_counter.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) sizing/tables.py --out build/tables
	$(PYTHON) sizing/size.py --tables build/tables

# Count of one tone period with channel A leading, from the main testbench at the typical corner.
typ: rtl
	signoff sim signoff/itd.toml main --corner typical --at itd=$(ITD) --at tone=$(F) --out build/typ > build/typ.log 2>&1 \
		|| { cat build/typ.log; exit 1; }
	$(PYTHON) benches/typ_count.py build/typ

test: rtl
	$(PYTHON) -m pytest -q tests
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config; done

clean:
	rm -rf build
