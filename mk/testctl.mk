# testctl, synthesised to sky130_fd_sc_hd cells

TESTCTL_LIBERTY := sky130_fd_sc_hd__tt_025C_1v80.lib
TESTCTL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

netlists: build/spice/testctl.spice

# Liberty link
# Yosys scripts expand no environment variables, so syn/testctl.ys reads the
# kit's Liberty through this link.
build/syn/$(TESTCTL_LIBERTY):
	@mkdir -p build/syn
	@test -f $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$(TESTCTL_LIBERTY) || \
	  { echo "no $(TESTCTL_LIBERTY) under $(PDK_ROOT)"; exit 1; }
	ln -sfn $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/$(TESTCTL_LIBERTY) $@

# synthesis
# One Yosys run writes both netlists: Verilog for the gate-level testbench and
# JSON for the SPICE converter.
build/syn/testctl.v: rtl/testctl.sv syn/testctl.ys build/syn/$(TESTCTL_LIBERTY)
	@rm -f $@ build/syn/testctl.json
	yosys -q -l build/syn/testctl.log -s syn/testctl.ys || \
	  { tail -n 20 build/syn/testctl.log; rm -f $@ build/syn/testctl.json; exit 1; }
	@test -s $@ && test -s build/syn/testctl.json || { echo "yosys wrote no $@ or no JSON netlist"; exit 1; }

build/syn/testctl.json: build/syn/testctl.v
	@test -s $@ || { echo "no $@, remove build/syn/testctl.v and make again"; exit 1; }

# SPICE by pin name
build/spice/testctl.spice: build/syn/testctl.json scripts/cells2spice.py $(TESTCTL_CELLS)
	@mkdir -p build/spice
	@rm -f $@
	$(PYTHON) scripts/cells2spice.py $< --top testctl --cells $(TESTCTL_CELLS) -o $@

# Icarus bench and reset test, on the RTL and the synthesised netlist
.PHONY: logic flow
logic: build/spice/testctl.spice
	SIGNOFF_DIR=build/logic SIGNOFF_NETLIST=build/spice/testctl.spice sh scripts/logic_bench.sh

# stock OpenROAD flow at the slow and fast corners, in build/flow
flow: deps build/spice/testctl.spice
	SIGNOFF_NETLIST=build/spice/testctl.spice sh flow/run.sh
