LEAVES := rx_term rx_ctle rx_pi rx_clkbuf rx_slicer rx_deser rx_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3
CORNER ?= tt
LOGIC := $(addprefix logic/,rx_pkg.sv rx_gearbox.sv rx_cdr.sv rx_adapt.sv rx_prbs.sv rx_seq.sv rx_regs.sv rx_logic.sv)
TESTBENCHES := $(basename $(notdir $(wildcard logic/tb/*.sv)))
# test code reads no DUT output it does not check, and drives reset from clocked blocks
TB_WAIVERS := -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM -Wno-SYNCASYNCNET

.PHONY: all deps netlists test lane scan signoff crossed wireload clean lint logic-reset synth

all: netlists

netlists: $(NETLISTS)
	$(PYTHON) -m benches defaults

# python packages of requirements.txt, where the machine lacks them
deps:
	@$(PYTHON) -m pip install -q -r requirements.txt 2>/dev/null || \
	    $(PYTHON) -m pip install -q --break-system-packages -r requirements.txt

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) tools/netlist.py
	$(PYTHON) tools/netlist.py $< -o build/xschem

test: deps netlists
	$(PYTHON) -m pytest -q tests

lane: deps netlists
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m benches.lane run --table

# the model bench's jitter scripts at each THR_SPLIT setting, on a saved lane run's block figures
scan: deps
	$(PYTHON) -m model scan --lane $(or $(LANE),build/run/lane/$(CORNER)) $(if $(SPLITS),--splits $(SPLITS)) $(if $(JOBS),--jobs $(JOBS))

signoff: netlists
	signoff run signoff/rx.toml

# every bench at the locked corners with the wire loads as estimated and doubled, into doc/wireload.txt
wireload: deps netlists
	TMPDIR=/tmp $(PYTHON) -m benches.wireload

crossed: netlists
	TMPDIR=/tmp $(PYTHON) -m benches.crossed $(if $(filter command line environment,$(origin CORNER)),--corner $(CORNER)) $(if $(BLOCK),--block $(BLOCK))

lint:
	TMPDIR=/tmp verilator --lint-only -Wall --top-module rx_logic $(LOGIC)
	@for bench in $(TESTBENCHES); do \
	    echo "lint $$bench"; \
	    TMPDIR=/tmp verilator --lint-only --timing -Wall $(TB_WAIVERS) --top-module $$bench $(LOGIC) logic/tb/$$bench.sv || exit 1; \
	done

logic-reset:
	@TMPDIR=/tmp $(PYTHON) logic/reset_test.py

synth:
	TMPDIR=/tmp $(PYTHON) flow/synth.py

clean:
	rm -rf build
