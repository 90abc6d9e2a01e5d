# datasheet figures at the sign-off corners, run outside CI; results and plots are committed

DATASHEET_BENCHES := gm cmrr range step overload response noise_density
DATASHEET_RUN := signoff sim datasheet/characterize.toml $(DATASHEET_BENCHES) -j 2 --out build/datasheet

.PHONY: characterize datasheet-plots
characterize: deps netlists layout
	@mkdir -p build
	@# signoff sim exits 1 when a run gives no value, which the results record, so only a missing table fails here
	-$(DATASHEET_RUN) > build/datasheet.log 2>&1
	$(PYTHON) scripts/datasheet_table.py --command "$(DATASHEET_RUN)"

# matplotlib is needed here only, so it has its own requirements file
datasheet-plots: build/datasheet-deps.stamp
	$(PYTHON) scripts/datasheet_plots.py --command "$(DATASHEET_RUN)"

build/datasheet-deps.stamp: datasheet/requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r datasheet/requirements.txt
	@touch $@
