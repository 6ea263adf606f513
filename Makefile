LEAVES := rx_term rx_ctle rx_pi rx_clkbuf rx_slicer rx_deser rx_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3
CORNER ?= tt
LOGIC := $(addprefix logic/,rx_pkg.sv rx_gearbox.sv rx_cdr.sv rx_adapt.sv rx_prbs.sv rx_seq.sv rx_regs.sv rx_logic.sv)

.PHONY: all netlists test lane signoff crossed clean lint logic-reset synth

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) tools/netlist.py
	$(PYTHON) tools/netlist.py $< -o build/xschem

test: netlists
	$(PYTHON) -m pytest -q tests

lane: netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m lane run --table

signoff: netlists
	signoff run signoff/rx.toml

crossed: netlists
	TMPDIR=/tmp $(PYTHON) -m benches.crossed $(if $(filter command line environment,$(origin CORNER)),--corner $(CORNER)) $(if $(BLOCK),--block $(BLOCK))

lint:
	TMPDIR=/tmp verilator --lint-only -Wall --top-module rx_logic $(LOGIC)

logic-reset:
	@TMPDIR=/tmp $(PYTHON) logic/reset_test.py

synth:
	TMPDIR=/tmp $(PYTHON) flow/synth.py

clean:
	rm -rf build
