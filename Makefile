CORNER ?= tt_3v3_25
CONFIG := signoff/wurch.toml
PYTHON ?= python3

.PHONY: sim feedthrough droop bandwidth headroom test pytest pending clean

sim feedthrough droop bandwidth:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# copy-chain headroom at the eight extremes of process, supply and temperature
headroom:
	mkdir -p build runs
	printf 'include = "$(CONFIG)"\n[[bench]]\nname = "headroom"\ndeck = "benches/headroom.sp"\n' > build/headroom.toml
	echo "# written by make headroom: least Vds - Vdsat of the copy chain's devices, schematic" > runs/headroom.txt
	signoff sim build/headroom.toml headroom --corner ss_3v0_m40,ff_3v6_125 \
		--at vdd=3.0,3.6 --at temp=-40,125 --schematic -j 2 | tee -a runs/headroom.txt

test: pytest
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
