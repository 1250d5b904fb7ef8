PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pseudo_res preamp_ota bump_ota bias test_mux sf_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/testctl.spice
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout typical test unit signoff long-tone settle-tone unheld codes crossings flow clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# leaf cells
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -q -x -n -s --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/netlist --netlist_filename $*.spice $< > build/netlist/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# the biquad drawn; the LVS schematic drops the n-well leakage diodes XDR1 and
# XDR2 and the settle switches' drain diodes, which model junctions and are
# no drawn device, and the estimated wire loads, which the extraction replaces
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/biquad.gds build/netlist/biquad_lvs.spice

build/layout/biquad.gds: layout/biquad.tcl
	@mkdir -p build/layout
	rm -f $@
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > build/layout/magic.log 2>&1
	test -s $@

# the biquad with its OTAs expanded, so that its inner nets carry the names
# of the extracted cell (xo1_g1); the port lists as drawn
build/netlist/biquad_lvs.spice: build/netlist/bump_ota.spice spice/biquad.spice scripts/flatten_biquad.py
	grep -q '^\.subckt bump_ota vdd vss inp inn out tail ib settle_p settle_n *$$' build/netlist/bump_ota.spice
	python3 scripts/flatten_biquad.py build/netlist/bump_ota.spice spice/biquad.spice $@
	grep -q '^\.subckt biquad vdd vss vcm pre out lp tail1 tail2 tail3 ib1 ib2 ib3 settle_p settle_n *$$' $@

# test controller
build/testctl/testctl.json: rtl/testctl.sv scripts/synth_testctl.ys
	@mkdir -p build/testctl
	TMPDIR=/tmp yosys -q -l build/testctl/synth.log -s scripts/synth_testctl.ys

build/netlist/testctl.spice: build/testctl/testctl.json scripts/netlist_spice.py
	@mkdir -p build/netlist
	python3 scripts/netlist_spice.py $< $@

# the channel at the typical corner
typical: netlists layout
	signoff sim signoff/channel.toml ac --corner tt --samples 0
	signoff sim signoff/channel.toml tran --corner tt --samples 0

# records outside CI; slow and cold is the corner slow_cold of every CI run
CROSSINGS := fast_hot_low,slow_passives_low,fast_passives_high,slow_cold
RECORD_CORES ?= 3
# mismatch samples at a step of period/256, a quarter of the cost, whose
# charge error on the floating gates the nominal runs at period/1024 bound
long-tone: netlists layout
	@mkdir -p build/records
	signoff sim benches/extra.toml long_tone --corner tt,slow,fast,slow_cold --samples 0 -j $(RECORD_CORES) \
	  --out build/records/long_tone > build/records/long_tone.log 2>&1; \
	  status=$$?; cat build/records/long_tone.log; exit $$status
	signoff sim benches/extra.toml long_tone --corner tt,slow --samples 10 -j $(RECORD_CORES) --at divisor=256 \
	  --out build/records/long_tone_mismatch > build/records/long_tone_mismatch.log 2>&1; \
	  status=$$?; cat build/records/long_tone_mismatch.log; exit $$status

# power-up under a tone: the CI case at four phases, 5 mV at f0, and 25 mV
# at code 0's f0 at four phases
settle-tone: netlists layout
	@mkdir -p build/records
	@set -e; run() { out=$$1; shift; \
	  signoff sim benches/extra.toml settle_tone --samples 0 -j $(RECORD_CORES) --out build/records/$$out "$$@" \
	    > build/records/$$out.log 2>&1 || status=$$?; cat build/records/$$out.log; test -z "$$status"; }; \
	run settle_tone_phase --corner tt,slow_cold --at phase=0,90,180,270; \
	run settle_tone_5mv --corner tt,slow,fast,slow_cold --at level_mv=5; \
	run settle_tone_code0 --corner tt,slow_cold --at code=0 --at phase=0,90,180,270

# one bump OTA with its floating gates and middle wells unheld for 1e6 s
unheld: netlists layout build/netlist/bump_ota_drawn.spice
	@mkdir -p build/records
	signoff sim benches/extra.toml unheld --corner tt,fast,slow_cold --samples 0 -j $(RECORD_CORES) \
	  --out build/records/unheld > build/records/unheld.log 2>&1; \
	  status=$$?; cat build/records/unheld.log; exit $$status

# f0, Q, gain and tail headroom at every code and corner, tabled in
# doc/code_table.txt. signoff sim exits non-zero here because it judges the
# nominal code's f0 row at every code, so its status is ignored. The table
# script fails instead on a run folder without its figures or with an ngspice
# error.
codes: netlists layout
	@mkdir -p build/records
	-signoff sim benches/extra.toml ac --corner tt,slow,fast,slow_cold --samples 0 --at code=0,1,2,3,4,5,6,7 \
	  -j $(RECORD_CORES) --out build/records/codes > build/records/codes.log 2>&1
	@cat build/records/codes.log
	python3 doc/code_table.py build/records/codes doc/code_table.txt

# the bump OTA's drawn devices alone; its well and switch drain diodes stand
# in the bench, as the biquad's benches place them
build/netlist/bump_ota_drawn.spice: build/netlist/bump_ota.spice
	grep -v '^X\(DR\|DS\|DW\)' $< > $@
	grep -q '^\.subckt bump_ota ' $@

crossings: netlists layout
	@mkdir -p build/records
	signoff sim benches/extra.toml ac hpf loop noise --corner $(CROSSINGS) --samples 0 \
	  --out build/records/crossings > build/records/crossings.log 2>&1; \
	  status=$$?; cat build/records/crossings.log; exit $$status

# the test controller through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

unit:
	python3 -m pytest -q tests

signoff: netlists layout
	@set -e; for config in $(RUNS); do signoff run $$config; done

test: netlists unit signoff
	@echo "pending rows:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true

clean:
	rm -rf build
