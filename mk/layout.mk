# core layout (Magic) and its LVS schematic

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_END := core layout written
WIRE_LOADS := XCWP XCWN XCWG XCWS XCWT

.PHONY: layout lvs-schematic
layout: build/layout/core.mag lvs-schematic
lvs-schematic: build/spice/core_lvs.spice

# Magic exits 0 after a Tcl error, and the device generator clamps a size with
# only a message, so the log is checked instead of the exit status.
build/layout/core.mag: layout/core.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/core.log 2>&1
	@! grep -n 'must be\|Error\|error:' build/layout/core.log || { rm -f $@ build/layout/core.gds; exit 1; }
	@tail -n 1 build/layout/core.log | grep -qx '$(LAYOUT_END)' || \
	  { echo "layout/core.tcl stopped early:"; tail -n 20 build/layout/core.log; rm -f $@ build/layout/core.gds; exit 1; }
	@test -s $@ && test -s build/layout/core.gds

# the leaves as drawn: the core level with input_stage and gm_loop, without their wire loads
build/spice/core_lvs.spice: spice/core.spice build/spice/input_stage.spice build/spice/gm_loop.spice mk/layout.mk
	@rm -f $@
	@grep -q '^\.subckt core ' spice/core.spice || { echo "no .subckt core in spice/core.spice"; exit 1; }
	@{ echo "* core_lvs.spice: written by mk/layout.mk from spice/core.spice and the input_stage and gm_loop netlists, wire loads $(WIRE_LOADS) left out"; \
	  sed -n '/^\.subckt core /,/^\.ends/p' spice/core.spice; \
	  cat build/spice/input_stage.spice build/spice/gm_loop.spice | grep -v -E '^($(subst $() ,|,$(WIRE_LOADS))) '; } >$@.tmp
	@! grep -n -i '^XCW' $@.tmp || { echo "a wire load is left in $@"; rm -f $@.tmp; exit 1; }
	@test "$$(grep -c '^\.subckt' $@.tmp)" = 3 || { echo "$@ must hold core, input_stage and gm_loop"; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# picture for doc/layout.md
.PHONY: layout-png
layout-png: build/layout/core.mag
	$(or $(PYTHON_EXE),$(PYTHON)) scripts/layout_png.py build/layout/core.gds -o doc/layout.png
