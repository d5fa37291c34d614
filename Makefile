# damclk build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/damclk_*.tcl))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS := ss_cold_high_supply ff_hot_low_supply ff_hot_passives_high ss_cold_passives_low ss_hot ff_cold
BLOCK_BENCHES := cmp integ vi track

.PHONY: all netlist layout test unit signoff crossings plots clean

all: netlist layout
	signoff sim signoff/damclk.toml osc --corner tt --samples 0

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# each drawn block is a Magic script that writes its GDS into the folder it runs in
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D) && rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "magic wrote no GDS for $<"; exit 1; }

unit:
	tclsh tests/all.tcl

# The open items are printed first, because SIGNOFF OPEN passes only while they are listed.
# The drawn blocks' runs are short and go beside the whole circuit's, which prints as it runs;
# their logs follow it.
BLOCK_CONFIGS := $(filter-out signoff/damclk.toml,$(CONFIGS))

signoff: netlist layout
	@echo "open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build/logs
	@for c in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  { signoff run $$c > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	done; \
	signoff run signoff/damclk.toml; status=$$?; wait; \
	for c in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$c .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: netlist unit signoff

# each block's shortest bench at the crossings of the corner ranges, outside CI; every run's
# rows go into build/crossings/summary.txt
crossings: netlist
	@mkdir -p build/crossings
	@echo $(BLOCK_BENCHES) | tr ' ' '\n' | xargs -P 4 -I BENCH sh -c \
	  'for c in $(CROSSINGS); do signoff sim crossings/damclk_crossings.toml BENCH --corner $$c \
	    --samples 0 > build/crossings/BENCH.$$c.log 2>&1; echo "BENCH $$c exit $$?"; done'
	@for f in build/crossings/*.log; do echo "== $$f"; grep -E "^row |^[a-z_]+ [a-z_]+: " $$f; done \
	  > build/crossings/summary.txt
	@cat build/crossings/summary.txt

clean:
	rm -rf build spec

# the layout pictures of the datasheet, committed with this rule and layout/plot.py
plots: layout
	@for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/plot.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; done
