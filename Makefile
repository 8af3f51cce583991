# gieva build: leaf netlists from xschem, the search logic for d_cosim

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
XSCHEM_HOME := $(CURDIR)/build/xschem_home

.PHONY: all netlists nodeset test clean
all: netlists cosim

include mk/cosim.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so it gets a home of its own
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -n -s -q -x -o build/netlist -N $*.spice $<
	@tail -n 1 $@ | grep -qx '.end' || { echo "netlist $@ is cut off"; rm -f $@; exit 1; }

# node hints of the static benches, from the channel's operating point at ss_cold
nodeset: netlists
	signoff sim benches/blocks/blocks.toml channel_op --corner ss_cold --samples 0 -j1 --out build/nodeset
	tclsh scripts/nodeset.tcl build/nodeset/spec/channel_op/ss_cold/channel_op.txt > benches/include/channel_nodeset.inc

# measurement scripts and logic tests
test:
	tclsh tests/all.tcl

clean:
	rm -rf build
