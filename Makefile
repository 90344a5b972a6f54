XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG   := signoff/shel.toml
BENCH    ?= mlsense
CORNER   ?= tt_27C_1v80

LEAVES   := $(patsubst xschem/%.sch,%,$(wildcard xschem/shel_*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CASES    := routing onemiss
STIMULI  := $(CASES:%=build/stim/%.sp) build/stim/retention.sp

.PHONY: all netlist stim layout test main bench devices signoff crossings pending clean

all: netlist stim build/layout/shel_row.gds

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# the drawn word row, and its picture in doc/
layout: build/layout/shel_row.gds doc/shel_row.png

build/layout/shel_row.gds: layout/shel_row.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/shel_row.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

doc/shel_row.png: build/layout/shel_row.gds layout/shel_row_png.py
	klayout -zz -r layout/shel_row_png.py -rd gds=$< -rd png=$@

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

# stored levels and currents of the cell through the bit-line driver at every corner, outside CI
CORNERS := tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98 sf_85C_1v62 fs_85C_1v62
DEVICE_FIGURES := v_write v_refresh v_precharge i_read_write_ua i_read_ua i_x_ua \
    v_stored_low_mv v_low_line_mv v_high_sag_mv c_node_ff leak_pa_per_ff
devices: netlist
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) devices --corner $$corner -j 1 | grep "^devices $$corner:" || exit 1; \
	done | awk -v names="$(DEVICE_FIGURES)" ' \
	    BEGIN { n = split(names, name, " "); line = "corner"; \
	            for (i = 1; i <= n; i++) line = line " " name[i]; print line } \
	    { corner = $$2; sub(":", "", corner); delete value; \
	      for (i = 3; i <= NF; i++) { field = $$i; sub(",", "", field); \
	          if (split(field, pair, "=") == 2) value[pair[1]] = pair[2] } \
	      line = corner; \
	      for (i = 1; i <= n; i++) { \
	          if (!(name[i] in value)) { print corner ": no " name[i] > "/dev/stderr"; exit 1 } \
	          line = line " " value[name[i]] } \
	      print line }' | column -t

signoff: all
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges, with the two
# mismatch samples that signoff takes at least for a sampled row
CROSSINGS := ss_n40C_1v98,ff_85C_1v62,ss_n40C_1v62_rclow,ff_85C_1v98_rchigh
crossings: all
	signoff sim benches/crossings.toml mlsense read colsense timing --corner $(CROSSINGS) --samples 2 \
	    --out build/signoff/crossings 2>&1 | tee build/crossings.log

pending:
	@cat signoff/pending

clean:
	rm -rf build
