CORNER ?= tt_3v3_25
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/wurch.toml
CORE_CONFIG := signoff/wurch_core.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim feedthrough droop bandwidth headroom crossings layout layout-gds test pytest pending clean

sim: layout-gds
	signoff sim $(CONFIG) sim sim_9m5 --corner $(CORNER)

feedthrough: layout-gds
	signoff sim $(CONFIG) feedthrough feedthrough_reference --corner $(CORNER) --samples 0

droop bandwidth: layout-gds
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# copy-chain headroom at the eight extremes of process, supply and temperature
headroom:
	mkdir -p build runs
	printf 'include = "$(CONFIG)"\n[[bench]]\nname = "headroom"\ndeck = "benches/headroom.sp"\n' > build/headroom.toml
	echo "# written by make headroom: least Vds - Vdsat of the copy chain's devices, schematic" > runs/headroom.txt
	signoff sim build/headroom.toml headroom --corner ss_3v0_m40,ff_3v6_125 \
		--at vdd=3.0,3.6 --at temp=-40,125 --schematic -j 2 | tee -a runs/headroom.txt

# short benches at the crossings that the corners leave out, and tt with res and cap at both ends
# Temperature is given at every point, or the droop row puts its own 125 C in its place.
CROSSING_BENCHES := copy track droop bandwidth
CROSSINGS := \
	ff_3v6_125:vdd=3.0:temp=125 ff_3v6_125:vdd=3.6:temp=-40 ff_3v6_125:vdd=3.0:temp=-40 \
	ss_3v0_m40:vdd=3.6:temp=-40 ss_3v0_m40:vdd=3.0:temp=125 ss_3v0_m40:vdd=3.6:temp=125 \
	tt_rc_low:vdd=3.3:temp=-40,25,125 tt_rc_high:vdd=3.3:temp=-40,25,125

crossings:
	mkdir -p build runs
	printf 'include = "$(CONFIG)"\n' > build/crossings.toml
	for rc in low high; do printf '\n[[corner]]\nname = "tt_rc_%s"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nres = "%s"\ncap = "%s"\n' \
		$$rc $$rc $$rc >> build/crossings.toml; done
	echo "# written by make crossings: each block's shortest bench once at each crossing, one ngspice thread a run" > runs/crossings.txt
	for point in $(CROSSINGS); do \
		corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim build/crossings.toml $$bench --corner $$corner --at $$vdd --at $$temp -j 3 \
				>> runs/crossings.txt 2>&1 || echo "FAILED: $$bench at $$corner $$vdd $$temp" >> runs/crossings.txt; \
		done; done
	cat runs/crossings.txt

# the core from its script, its sign-off, then the two benches again on its extraction
layout: layout-gds
	$(PYTHON_EXE) layout/picture.py build/layout/wurch_core.gds doc/wurch_core.png
	signoff run $(CORE_CONFIG)
	signoff sim $(CONFIG) sim sim_9m5 feedthrough feedthrough_reference --corner $(CORNER) --samples 0

layout-gds:
	mkdir -p build/layout
	rm -f build/layout/wurch_core.gds
	$(MAGIC) layout/wurch_core.tcl > build/layout/wurch_core.log 2>&1 || { tail -20 build/layout/wurch_core.log; exit 1; }
	test -s build/layout/wurch_core.gds

test: pytest layout-gds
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
