# gieva build: leaf netlists from xschem, the search logic for d_cosim

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists nodeset layout picture test sweep clean
all: netlists cosim layout

include mk/cosim.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so it gets a home of its own
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -n -s -q -x -o build/netlist -N $*.spice $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# Node hints of the static benches, from the channel's operating point at ss_cold. Every bench
# simulates the drawn gieva_coarse, whose inner nets have other names, so they get no hints.
# The loop benches hold the channel's blocks under their own instance names.
NODESET_OP := build/nodeset/spec/channel_op/ss_cold/channel_op.txt
DRAWN      := xcore.xcoarse.x1.=- xcore.xcoarse.x2.=- xcore.xcoarse.x3.=- xcore.xcoarse.x4.=-
nodeset: netlists
	signoff sim benches/blocks/blocks.toml channel_op --corner ss_cold --samples 0 -j1 --out build/nodeset
	tclsh scripts/nodeset.tcl $(NODESET_OP) $(DRAWN) > benches/include/channel_nodeset.inc
	tclsh scripts/nodeset.tcl $(NODESET_OP) $(DRAWN) xcore.= > benches/include/loop_buf_nodeset.inc
	tclsh scripts/nodeset.tcl $(NODESET_OP) $(DRAWN) xcore.xcoarse.=- xcore.xfine.xfbnet.=xfb. \
	  xcore.xfine.xota.=xota. xcore.xfine.=- xcore.= > benches/include/loop_fine_nodeset.inc

# gieva_coarse drawn with the kit's Magic generators and finished in KLayout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/gieva_coarse.gds

build/layout/gieva_coarse.gds: layout/gieva_coarse.tcl layout/gieva_coarse_gds.py
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gieva_coarse.tcl > build/layout.log 2>&1 \
	  || { tail -n 20 build/layout.log; exit 1; }
	$(PYTHON_EXE) layout/gieva_coarse_gds.py $@

# the committed picture of the layout, drawn again only on request
picture: layout/gieva_coarse.tcl layout/gieva_coarse_gds.py
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gieva_coarse.tcl > build/layout.log 2>&1 \
	  || { tail -n 20 build/layout.log; exit 1; }
	$(PYTHON_EXE) layout/gieva_coarse_gds.py build/layout/gieva_coarse.gds doc/gieva_coarse_layout.png

# measurement scripts and logic tests
test:
	tclsh tests/all.tcl

# agc at tt and ss_cold over levels off the function rows' grid, table in doc/sweep.rst
JOBS ?= 6
SWEEP_LEVELS := -97.7,-94.6,-91.5,-88.4,-85.3,-82.2,-79.1,-76.0,-72.9,-69.8,-66.7,-63.6,-60.5,\
-57.4,-54.3,-51.2,-48.1,-45.0,-41.9,-38.8,-35.7,-32.6,-29.5,-26.4,-23.3,-20.2,-17.1,-14.0,-10.9,\
-7.8,-4.7,-2.3
# signoff sim exits non-zero when a level misses a row. The table still lists every level and
# its misses, and fails on a run that left no figures.
sweep: all
	-signoff sim signoff/gieva.toml agc --corner tt,ss_cold --samples 0 -j $(JOBS) \
	  --at pin_dbm=$(subst $(eval) ,,$(SWEEP_LEVELS)) --out build/sweep
	tclsh scripts/sweep_table.tcl build/sweep doc/sweep.rst

clean:
	rm -rf build
