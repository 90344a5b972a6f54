XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/shel.toml
BENCH    ?= mlsense
CORNER   ?= tt_27C_1v80

LEAVES   := $(patsubst xschem/%.sch,%,$(wildcard xschem/shel_*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CASES    := routing onemiss
STIMULI  := $(CASES:%=build/stim/%.sp) build/stim/retention.sp

.PHONY: all netlist stim test main bench signoff crossings pending clean

all: netlist stim

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

stim: $(STIMULI)

build/stim/%.sp: tests/cases/%.case tcl/stimulus.tcl tcl/cases.tcl tcl/reference.tcl
	tclsh tcl/stimulus.tcl $< build/stim/$*

build/stim/retention.sp: tcl/retention.tcl
	tclsh tcl/retention.tcl build/stim/retention

# tcltest cases of the case reader, the reference matcher and the measurements
test:
	tclsh tcl/tests/all.tcl
	tclsh meas/tests/all.tcl

# the whole macro at typical: match vectors and read-back of the routing table
main: all
	signoff sim $(CONFIG) array --corner tt_27C_1v80

# one bench at one corner, e.g. make bench BENCH=read CORNER=ss_n40C_1v62
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench once at the crossings of the specification's ranges
CROSSINGS := ss_n40C_1v98,ff_85C_1v62,ss_n40C_1v62_rclow,ff_85C_1v98_rchigh
crossings: all
	signoff sim benches/crossings.toml mlsense read colsense timing --corner $(CROSSINGS) \
	    --out build/signoff/crossings 2>&1 | tee build/crossings.log

pending:
	@cat signoff/pending

clean:
	rm -rf build
