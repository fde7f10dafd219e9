PDK ?= sky130A

CELLS := chopper core frontend bias clkgen servo ripple_filter
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all netlists layout layout-png channel check signoff gmin step settled crossings thd3sigma clean rtl logic flow cosim datasheet model

all: netlists layout channel

layout: build/layout/core.mag

build/layout/core.mag: layout/core.tcl
	rm -rf build/layout
	$(MAGIC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q "^core: " build/layout.log || (tail -20 build/layout.log; exit 1)
	$(MAGIC) layout/extract_distributed.tcl > build/extract_distributed.log 2>&1 || (tail -20 build/extract_distributed.log; exit 1)
	@test -s build/layout/core_distributed.spice

# this target made doc/core_layout.png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/core.gds doc/core_layout.png

channel: netlists layout cosim
	signoff sim signoff/macuvo.toml channel --corner tt --out build/channel

check: netlists
	tclsh tests/all.tcl

signoff: netlists layout cosim
	signoff run -j $$(nproc) signoff/core.toml
	signoff run -j $$(nproc) signoff/held.toml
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

# the step bench at every corner, outside CI, and the model's corner beside it; the
# step bench misses the 0.5 Hz row, so its status is kept and the comparison still runs
step: netlists layout
	status=0; signoff sim sweeps/step.toml step --corner tt,ss,ff -j 3 --out build/step || status=$$?; \
	signoff sim signoff/macuvo.toml modelfit --corner tt,ss,ff -j 3 --out build/modelfit || status=$$?; \
	tclsh scripts/step_compare.tcl build/step/spec/step build/modelfit/spec/modelfit || status=$$?; \
	exit $$status

# the model against its own 1 kHz tone on the transistors at every corner, as CI runs it
model: netlists layout
	signoff sim signoff/macuvo.toml model --corner tt,ss,ff -j 3 --out build/model

# two mismatch samples of the ripple deck at tt carried to 5 ms
settled: netlists layout
	signoff sim signoff/macuvo.toml settled --corner tt --samples 2 -j 2 --out build/settled

# the crossings of the specification's ranges, outside CI; ss at 0 C is the ss corner of CI
CROSSINGS := ff_hot_low ff_passives_high ss_passives_low
CROSSING_BENCHES := startup release noise loop ripple channel
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)-$(bench).log))

crossings: $(CROSSING_RUNS)
	@cat $^

build/crossings/%.log: netlists
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(lastword $(subst -, ,$*)) --corner $(firstword $(subst -, ,$*)) --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

# THD at ss with a 3 sigma offset of the pair, the input modulator and the mirror, in both signs; outside CI
thd3sigma: netlists
	@mkdir -p build/thd3sigma/netlists
	cp build/xschem/*.spice build/thd3sigma/netlists/
	tclsh scripts/thd3sigma.tcl build/xschem/core.spice build/thd3sigma/netlists/core.spice
	signoff sim sweeps/thd3sigma.toml thd --corner ss_plus,ss_minus -j 2 --out build/thd3sigma/runs

# chopctl: the RTL compiled alone, and its two command benches by hand
rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/chopctl.vvp rtl/chopctl.sv

logic:
	signoff sim signoff/macuvo.toml logic --corner tt --out build/logic

# the stock flow from scratch on two cores, about 1.5 minutes
flow:
	signoff sim signoff/macuvo.toml flow --corner tt --out build/flowsim

# chopctl's routed netlist with the kit's cell models, as the image that the channel
# bench runs through d_cosim
cosim: build/cosim/chopctl.vvp

build/cosim/chopctl.vvp: rtl/chopctl.sv flow/chopctl/config.mk flow/chopctl/constraint.sdc benches/chopctl_cosim.v scripts/cosim.tcl
	$(MAKE) flow
	tclsh scripts/cosim.tcl build/flowsim $@

# the datasheet's tables and curves from a whole sign-off run; gnuplot from Debian's packages
RUNS ?= build/signoff

datasheet:
	tclsh scripts/datasheet.tcl $(RUNS) doc/datasheet_tables.rst
	tclsh scripts/plots.tcl $(RUNS) build/plots
	gnuplot -e "data='build/plots'; out='doc'" doc/plots.gp
