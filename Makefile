# pulda: make typ runs every bench at typical; make test runs the project's own tests.

CONFIG := signoff/pulda.toml
BENCHES := sparam eye wake pd startup sleep loop
CORNERS := ss_cold,ss_hot,ff_cold,ff_hot
PYTHON ?= python3
PYTHON_EXE ?= python3
BLOCKS := termination back_termination gain_cell bias power_down
LAYOUT := $(BLOCKS)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typ corners mc test rtl plots clean layout gds model model_params seq flow noise lowfreq eye_runs supply heads datasheet

all: typ

rtl: build/rtl/seq

build/rtl/seq: rtl/seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the benches simulate the drawn core's extraction
typ: rtl gds
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typ

corners: rtl gds
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNERS) --samples 0 --out build/corners

mc: rtl gds
	signoff sim $(CONFIG) sparam --corner tt --samples 20 --out build/mc

# drawn core: the kit's HBT PCells, one Magic script a block, resistor markers, the whole
# core from the blocks' GDS, its LEF abstract, then sign-off
gds: $(LAYOUT:%=build/layout/%.gds) build/layout/core.gds build/layout/core.lef

layout: gds
	signoff run signoff/blocks.toml
	signoff run signoff/core.toml

build/layout/npn/stamp: layout/npn.py
	$(PYTHON_EXE) layout/npn.py 1 2 4 5 8
	touch $@

build/layout/%.gds: layout/%.tcl layout/metal.tcl layout/extblock.py build/layout/npn/stamp
	mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# The core reads the blocks' GDS as they are, markers included, so it needs no marker step.
build/layout/core.gds: layout/core.tcl layout/metal.tcl $(BLOCKS:%=build/layout/%.gds)
	$(MAGIC) layout/core.tcl </dev/null >build/layout/core.log 2>&1
	test -s $@

build/layout/core.lef: build/layout/core.gds layout/lef.py cells/core.sp
	$(PYTHON_EXE) layout/lef.py build/layout/core.gds cells/core.sp $@

# the real-number model, fitted to its own transistor runs at typical
model: rtl gds
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model

# refreshes the committed typical parameters, which the sequencer bench compiles with
model_params: model
	cp build/model/spec/model/tt/pulda_params.svh model/pulda_params.svh

# the sequencer's bench and reset test in Icarus
seq:
	bash tb/run_seq.sh

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# noise figure and output noise density at the five corners
noise: rtl gds
	signoff sim $(CONFIG) noise --corner tt,$(CORNERS) --samples 0 --out build/noise

# the input's low-frequency corner against the driver's DC block, at typical
lowfreq: rtl gds
	signoff sim $(CONFIG) lowfreq --corner tt --samples 0 --out build/lowfreq

# the eye with a 66-bit run of each level beside the PRBS7 eye, at typical and at ss_hot,
# where the PRBS7 eye is smallest
eye_runs: rtl gds
	signoff sim $(CONFIG) eye eye_runs --corner tt,ss_hot --samples 0 -j 2 --out build/eye_runs

# rejection from vcc and gnd to the modulator at the five corners
supply: rtl gds
	signoff sim $(CONFIG) supply -j 2 --corner tt,$(CORNERS) --samples 0 --out build/supply

# S21 ripple and S11 with the terminations' contact heads at 0.8, 1.0 and 1.2 times the
# kit's value, at the two ripple extremes; not part of CI
# signoff sim exits 1 for the ripple row that stands pending, so only a higher status stops
# here, and tools/heads.py reruns each folder and fails on any run that did not complete.
heads: rtl gds
	for corner in ss_cold ff_hot; do \
	    signoff sim $(CONFIG) sparam --corner $$corner --samples 0 --out build/heads/$$corner; \
	    status=$$?; test $$status -le 1 || exit $$status; \
	    for factor in 0.8 1.0 1.2; do \
	        $(PYTHON) tools/heads.py build/heads/$$corner $$factor || exit 1; \
	    done; \
	done

# the datasheet's curves and tables, from a whole sign-off run, make noise and make supply
plots: gds noise supply
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py --noise-runs build/noise/spec --noise-source "make noise" \
		--supply-runs build/supply/spec --supply-source "make supply"
	$(PYTHON_EXE) layout/render.py

datasheet: plots
	$(PYTHON) doc/results.py --noise-runs build/noise/spec --supply-runs build/supply/spec --readme README.md

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
