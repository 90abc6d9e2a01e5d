# datasheet figures at the sign-off corners, run outside CI; results and plots are committed

DATASHEET_BENCHES := gm cmrr range step overload response noise_density test_settle
DATASHEET_RUN := signoff sim datasheet/characterize.toml $(DATASHEET_BENCHES) -j 2 --out build/datasheet

.PHONY: characterize datasheet-plots test-pin-plot
characterize: deps netlists layout
	@mkdir -p build
	@# signoff sim exits 1 when a run gives no value, which the results record, so only a missing table fails here
	-$(DATASHEET_RUN) > build/datasheet.log 2>&1
	$(PYTHON) scripts/datasheet_table.py --command "$(DATASHEET_RUN)"

# plots, with matplotlib from requirements-plot.txt, which CI does not install
datasheet-plots: build/plot-deps.stamp
	$(PYTHON) scripts/datasheet_plots.py --command "$(DATASHEET_RUN)"

# test-pin trace from the last signoff run of signoff/amprailgain.toml
test-pin-plot: build/plot-deps.stamp
	$(PYTHON) scripts/test_pin_plot.py --run build/signoff/amprailgain -o doc/datasheet_test_pin.png

build/plot-deps.stamp: requirements-plot.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements-plot.txt
	@touch $@
