# pulda: make typ runs every bench at typical; make test runs the project's own tests.

CONFIG := signoff/pulda.toml
BENCHES := sparam eye wake pd startup
CORNERS := ss_cold ss_hot ff_cold ff_hot
PYTHON ?= python3

.PHONY: all typ corners mc test rtl clean

all: typ

rtl: build/rtl/seq

build/rtl/seq: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

typ: rtl
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

corners: rtl
	@for corner in $(CORNERS); do \
		for bench in $(BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

mc: rtl
	signoff sim $(CONFIG) sparam --corner tt --samples 20

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
