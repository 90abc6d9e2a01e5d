# Verilog-A model, its bench's tests and the THD sweeps on it

MODEL_OSDI := build/model/amprailgain.osdi
THD_CORNERS := tt ss_cold ff_hot

.PHONY: model thd-sweep thd-plot
model: $(MODEL_OSDI)

# OpenVAF prints its errors and still exits 0 on some of them, so the file is checked too
$(MODEL_OSDI): model/amprailgain.va
	@mkdir -p build/model
	@rm -f $@
	openvaf model/amprailgain.va -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "openvaf wrote no $@"; cat build/model/openvaf.log; exit 1; }

# the tests run the model on its own
test: $(MODEL_OSDI)

# THD sweeps, outside CI: fits the model at each corner, then 4 gains x 5 frequencies;
# the table records failures too, and the target fails after writing it
thd-sweep: deps netlists layout $(MODEL_OSDI)
	$(PYTHON) scripts/thd_sweep.py --corners $(THD_CORNERS)

thd-plot: build/plot-deps.stamp
	$(PYTHON) scripts/plot_thd_sweep.py model/thd_sweep.csv -o doc/thd_sweep.png
