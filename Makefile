CELLS := chopper core frontend bias clkgen ripple_filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists channel check signoff gmin clean

all: netlists channel

channel: netlists
	signoff sim signoff/macuvo.toml channel --corner tt --out build/channel

check: netlists
	tclsh tests/all.tcl

signoff: netlists
	signoff run -j $$(nproc) signoff/macuvo.toml

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

gmin: netlists
	signoff sim signoff/macuvo.toml gmin --corner ff --out build/gmin
