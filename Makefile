PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
LEAVES := input_stage gm_loop output_stage bias fb_string testmux subunity

.PHONY: all netlists deps test function signoff results clean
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

# Python packages the measurements import
deps: build/deps.stamp
build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

test: deps netlists
	$(PYTHON) -m pytest -q tests

# main job: the whole amplifier from power-up at tt, through the gain decode and
# with the core as drawn, so the layout is built first
function: deps netlists layout
	signoff sim signoff/amprailgain.toml function --corner tt
	@grep -E '^gain [1248] segment|^gain_err_pct' build/signoff/amprailgain.sim.function/spec/function/tt/run.log

# both configurations: the whole amplifier with its core extracted, then the core alone
signoff: deps netlists layout
	signoff run signoff/amprailgain.toml
	signoff run signoff/core.toml

# README table and the datasheet's table at each corner, from the same run
results:
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/datasheet_corners.py

clean:
	rm -rf build
