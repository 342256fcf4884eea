# pulda: make typ runs every bench at typical; make test runs the project's own tests.

CONFIG := signoff/pulda.toml
BENCHES := sparam eye wake pd startup sleep loop
CORNERS := ss_cold,ss_hot,ff_cold,ff_hot
PYTHON ?= python3

.PHONY: all typ corners mc test rtl plots clean

all: typ

rtl: build/rtl/seq

build/rtl/seq: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

typ: rtl
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typ

corners: rtl
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/corners

mc: rtl
	signoff sim $(CONFIG) sparam --corner tt --samples 20 --out build/mc

plots:
	$(PYTHON) doc/plots.py

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
