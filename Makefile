PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LEAVES := input_stage gm_loop output_stage bias fb_string testmux

.PHONY: all netlists clean
all: netlists

netlists: $(LEAVES:%=build/spice/%.spice)

# xschem exits 10 in batch mode whatever happens, so the netlist itself is checked
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	@rm -f $@
	xschem -x -n -s -q --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $< >build/spice/$*.log 2>&1 || true
	@test -s $@ || { echo "no netlist for $*"; cat build/spice/$*.log; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

include $(wildcard mk/*.mk)

clean:
	rm -rf build
