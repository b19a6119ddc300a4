CELLS    := lna_core bias_ref ldo detector test_mux
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/spelt.toml

export PDK := ihp-sg13g2

.PHONY: netlist sim test tests clean

# LEAF NETLISTS
netlist: $(CELLS:%=build/%.spice)

build/%.spice: schematics/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build
