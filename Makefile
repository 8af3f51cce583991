# gieva build: leaf netlists from xschem, the search logic for d_cosim

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists layout test clean
all: netlists cosim layout

include mk/cosim.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so it gets a home of its own
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -n -s -q -x -o build/netlist -N $*.spice $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# gieva_coarse drawn with the kit's Magic generators, finished and pictured in KLayout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/gieva_coarse.gds

build/layout/gieva_coarse.gds: layout/gieva_coarse.tcl layout/gieva_coarse_gds.py
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gieva_coarse.tcl > build/layout.log 2>&1 \
	  || { tail -n 20 build/layout.log; exit 1; }
	$(PYTHON_EXE) layout/gieva_coarse_gds.py $@ doc/gieva_coarse_layout.png

# measurement scripts and logic tests
test:
	tclsh tests/all.tcl

clean:
	rm -rf build
