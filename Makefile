CELLS := chopper core frontend bias clkgen ripple_filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists check clean

all: netlists

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/xschem:
	mkdir -p $@

clean:
	rm -rf build
