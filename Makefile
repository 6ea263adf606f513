LEAVES := rx_term rx_ctle rx_pi rx_clkbuf rx_slicer rx_deser rx_bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
PYTHON ?= python3
CORNER ?= tt

.PHONY: all netlists test lane signoff clean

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

clean:
	rm -rf build
