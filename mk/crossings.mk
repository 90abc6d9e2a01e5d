# crossings of the corners, run outside CI; results are committed, misses too

CROSSINGS_BENCHES := gm openloop startup function fb_string testmux subunity
CROSSINGS_RUN := signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) --out build/crossings

.PHONY: crossings
crossings: deps netlists
	@mkdir -p build
	@# signoff sim exits 1 when a row is missed, which the table records, so only a missing table fails here
	-$(CROSSINGS_RUN) > build/crossings.log 2>&1
	$(PYTHON) scripts/crossings_table.py --command "$(CROSSINGS_RUN)"
