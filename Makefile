# letread-potentiostat build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/potentiostat.toml

.PHONY: wake build netlists cosim test plots block slow_site clean

# the main job: one wake-up at typical
wake: build
	signoff sim $(CONFIG) wake --corner tt --samples 0

build: netlists cosim

netlists: $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

cosim: build/cosim/trim_sar

build/cosim/trim_sar: rtl/trim_sar.sv benches/cosim/trim_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test: build
	python3 -m pytest -q tests
	signoff run $(CONFIG)

# one block bench while designing: make block BENCH=we_mux CORNER=slow_cold
BENCH ?= we_amp
CORNER ?= tt
block: netlists
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) --samples 0

# 1 uF sites against their faradaic branches, too long for CI
slow_site: build
	signoff sim benches/blocks/blocks.toml slow_site --corner tt --samples 0

# README figure, from a fresh wake run at typical (needs matplotlib)
plots: wake
	python3 benches/post/plot_wake.py build/signoff/potentiostat.sim.wake/spec/wake/tt doc/wake_tt.png

clean:
	rm -rf build
