# damclk build and test

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist test unit signoff clean

all: netlist
	signoff sim signoff/damclk.toml osc --corner tt --samples 0

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

unit:
	tclsh tests/all.tcl

# the open items are printed first, because SIGNOFF OPEN passes only while they are listed
signoff: netlist
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

test: netlist unit signoff

clean:
	rm -rf build spec
