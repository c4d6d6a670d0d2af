# letread-potentiostat build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIG := signoff/potentiostat.toml

.PHONY: wake build netlists cosim lvs layout test plots block slow_site powerup_slow crossings wake_bare clean

# the main job: one wake-up at typical
wake: build
	signoff sim $(CONFIG) wake --corner tt --samples 0

build: netlists cosim lvs layout

netlists: $(NETLISTS)

# xschem needs its user folder, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; exit 1; }

cosim: build/cosim/trim_sar

# readout core: its LVS netlist is the four leaves under the level above, with no wire loads
CORE_LEAVES := we_amp pass_mirror trim_mirror out_res
lvs: build/lvs/readout_core.spice

build/lvs/readout_core.spice: $(addprefix build/xschem/,$(addsuffix .spice,$(CORE_LEAVES))) spice/readout_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Magic draws the core; its GDS then gets the rhigh marks that Magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/readout_core.gds build/layout/readout_core_sim.spice

build/layout/readout_core.gds: layout/readout_core.tcl layout/rhigh_gds.py
	@mkdir -p build/layout/magic
	LAYOUT_DIR=build/layout/magic LAYOUT_TOP=readout_core \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/readout_core.tcl >build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/rhigh_gds.py build/layout/magic/readout_core.gds $@

# the whole-circuit benches simulate the core from this extraction, its unit arrays merged
build/layout/readout_core_sim.spice: build/layout/readout_core.gds layout/extract_core.tcl layout/merge_parallel.py spice/readout_core.spice
	@mkdir -p build/layout/extract
	EXTRACT_GDS=$(abspath $<) EXTRACT_DIR=$(abspath build/layout/extract) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_core.tcl >build/layout/extract.log 2>&1 \
	  || { tail -20 build/layout/extract.log; exit 1; }
	python3 layout/merge_parallel.py build/layout/extract/readout_core_flat.spice spice/readout_core.spice $@

build/cosim/trim_sar: rtl/trim_sar.sv benches/cosim/trim_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# The tests and the core's own sign-off are short and run beside the long sign-off, whose
# last minutes leave cores idle. Their logs are printed after it, and any of the three can
# fail the job.
test:
	$(MAKE) -j4 build
	@python3 -m pytest -q tests >build/pytest.log 2>&1 & tests=$$!; \
	  signoff run signoff/readout_core.toml >build/readout_core_signoff.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG); whole=$$?; \
	  wait $$tests; unit=$$?; wait $$core; own=$$?; \
	  echo "python3 -m pytest -q tests"; cat build/pytest.log; \
	  echo "signoff run signoff/readout_core.toml"; cat build/readout_core_signoff.log; \
	  [ $$whole -eq 0 ] && [ $$unit -eq 0 ] && [ $$own -eq 0 ]

# one block bench while designing: make block BENCH=we_mux CORNER=slow_cold
BENCH ?= we_amp
CORNER ?= tt
block: netlists
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) --samples 0

# whole-circuit runs too long for CI: a wake on 1 uF sites, and power-up on 1 uF sites
slow_site: build
	signoff sim benches/blocks/blocks.toml slow_site --corner tt --samples 0

powerup_slow: build
	signoff sim benches/blocks/blocks.toml powerup_slow --corner tt --samples 0

# block benches at the crossings of the ranges, and wake across the trim range
crossings: build
	benches/blocks/crossings.sh

# README and datasheet figures, from the run folders of the last `make test`
# (needs matplotlib); RUN names that run in the generated table
RUN ?= the last make test
SPEC := build/signoff/potentiostat/spec
plots:
	python3 benches/post/plot_wake.py $(SPEC)/wake/tt doc/wake_tt.png
	python3 benches/post/plot_datasheet.py $(SPEC) tt doc
	python3 benches/post/datasheet_table.py $(SPEC)/values.csv "$(RUN)" > doc/characteristics.rst
	$(PYTHON_EXE) layout/plot_layout.py build/layout/readout_core.gds doc/readout_core_layout.png 900

# the wake with the simulator's rshunt taken out, to show that no node of the sleeping core
# is defined by it: make wake_bare CORNER=slow_cold
wake_bare: build
	sed 's/ rshunt=1e12//' $(CONFIG) > build/potentiostat_bare.toml
	signoff sim build/potentiostat_bare.toml wake --corner $(CORNER) --samples 0
