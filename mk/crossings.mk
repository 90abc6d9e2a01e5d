# crossings of the corners, run outside CI; results are committed

CROSSINGS_BENCHES := gm openloop startup function fb_string testmux
CROSSINGS_RUN := signoff sim crossings/crossings.toml $(CROSSINGS_BENCHES) --out build/crossings

.PHONY: crossings
crossings: deps netlists
	$(CROSSINGS_RUN) > build/crossings.log 2>&1 || { tail -n 20 build/crossings.log; exit 1; }
	$(PYTHON) scripts/crossings_table.py --command "$(CROSSINGS_RUN)"
