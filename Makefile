CORNER ?= tt_3v3_25
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/wurch.toml
CORE_CONFIG := signoff/wurch_core.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
comma := ,
MODEL_PARAMETERS ?= tests/cases/model_parameters.txt
MODEL_SWEEP ?= build/model/model_sweep.csv

.PHONY: sim feedthrough droop bandwidth headroom crossings layout layout-gds layout-extract test pytest pending clean datasheet characterise model-test model-sweep model

sim: layout-extract
	signoff sim $(CONFIG) sim sim_9m5 --corner $(CORNER)

feedthrough: layout-extract
	signoff sim $(CONFIG) feedthrough feedthrough_reference --corner $(CORNER) --samples 0

droop bandwidth: layout-extract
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
CROSSING_BENCHES := copy gm_startup track droop bandwidth
CROSSINGS := \
	ff_3v6_125:vdd=3.0:temp=125 ff_3v6_125:vdd=3.6:temp=-40 ff_3v6_125:vdd=3.0:temp=-40 \
	ss_3v0_m40:vdd=3.6:temp=-40 ss_3v0_m40:vdd=3.0:temp=125 ss_3v0_m40:vdd=3.6:temp=125 \
	tt_rc_low:vdd=3.3:temp=-40,25,125 tt_rc_high:vdd=3.3:temp=-40,25,125

crossings: layout-extract
	mkdir -p build runs
	printf 'include = "$(CONFIG)"\n' > build/crossings.toml
	for rc in low high; do printf '\n[[corner]]\nname = "tt_rc_%s"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nres = "%s"\ncap = "%s"\n' \
		$$rc $$rc $$rc >> build/crossings.toml; done
	echo "# written by make crossings: each block's shortest bench once at each crossing, one ngspice thread a run" > runs/crossings.txt
	signoff sim build/crossings.toml copy --corner tt_3v3_25,ss_3v0_m40,ff_3v6_125 -j 3 >> runs/crossings.txt 2>&1 \
		|| echo "FAILED: copy at the corners" >> runs/crossings.txt
	for point in $(CROSSINGS); do \
		corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim build/crossings.toml $$bench --corner $$corner --at $$vdd --at $$temp -j 3 \
				>> runs/crossings.txt 2>&1 || echo "FAILED: $$bench at $$corner $$vdd $$temp" >> runs/crossings.txt; \
		done; done
	cat runs/crossings.txt

# datasheet benches that no sign-off row runs, each at its own corners on the extracted core, and the
# copy chain alone against temperature at each corner's process, supply and passives
CHARACTERISE_BENCHES := transfer powerup noise ron_devices ibias feedthrough_sweep
CHARACTERISE_CORNERS := tt_3v3_25,ss_3v0_m40,ff_3v6_125
CHARACTERISE_RUNS := transfer:$(CHARACTERISE_CORNERS) \
	powerup:$(CHARACTERISE_CORNERS) noise:$(CHARACTERISE_CORNERS) droop:$(CHARACTERISE_CORNERS):temp=-40,25,85,125 \
	ron_devices:ss_3v0_m40,tt_3v3_25 ibias:$(CHARACTERISE_CORNERS) feedthrough_sweep:$(CHARACTERISE_CORNERS) \
	copy:$(CHARACTERISE_CORNERS):temp=-40,0,25,50,85,125

characterise: layout-extract
	mkdir -p build runs
	printf 'include = "$(CONFIG)"\n' > build/characterise.toml
	for bench in $(CHARACTERISE_BENCHES); do \
		printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 30\n' $$bench $$bench >> build/characterise.toml; \
		if [ -f benches/$${bench}_post.py ]; then \
			printf 'post = "python3 benches/%s_post.py"\n' $$bench >> build/characterise.toml; fi; \
	done
	echo "# written by make characterise: datasheet benches on the extracted core, one ngspice thread a run, failures too" > runs/characterise.txt
	@failed=0; for run in $(CHARACTERISE_RUNS); do \
		bench=$${run%%:*}; rest=$${run#*:}; corners=$${rest%%:*}; at=$${rest#$$corners}; at=$${at#:}; \
		echo "signoff sim build/characterise.toml $$bench --corner $$corners$${at:+ --at $$at}" >> runs/characterise.txt; \
		signoff sim build/characterise.toml $$bench --corner $$corners $${at:+--at $$at} -j 3 --out build/characterise/$$bench \
			>> runs/characterise.txt 2>&1 || { echo "FAILED: $$bench at $$corners $$at" >> runs/characterise.txt; failed=1; }; \
	done; cat runs/characterise.txt; exit $$failed

# the core from its script, its sign-off, then the two benches again on its extraction
layout: layout-extract
	$(PYTHON_EXE) layout/picture.py build/layout/wurch_core.gds doc/wurch_core.png
	signoff run $(CORE_CONFIG)
	signoff sim $(CONFIG) sim sim_9m5 feedthrough feedthrough_reference --corner $(CORNER) --samples 0

layout-gds:
	mkdir -p build/layout
	rm -f build/layout/wurch_core.gds
	$(MAGIC) layout/wurch_core.tcl > build/layout/wurch_core.log 2>&1 || { tail -20 build/layout/wurch_core.log; exit 1; }
	test -s build/layout/wurch_core.gds

# the core's flat extraction with its parallel fingers merged, which every bench simulates
layout-extract: layout-gds
	rm -f build/layout/wurch_core_fingers.spice build/layout/wurch_core_merged.spice
	$(MAGIC) layout/wurch_core_extract.tcl > build/layout/wurch_core_extract.log 2>&1 || { tail -20 build/layout/wurch_core_extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/wurch_core_fingers.spice cells/wurch_core.spice \
		build/layout/wurch_core_merged.spice --keep hold phi phib

# real-number model: its testbench in Icarus, and its SFDR sweep on the tables in MODEL_PARAMETERS
model-test:
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb_wurch.vvp model/wurch.sv model/tb_wurch.sv
	vvp -n build/model/tb_wurch.vvp > build/model/tb_wurch.log 2>&1; status=$$?; cat build/model/tb_wurch.log; \
		test $$status -eq 0 && grep -q '^tb_wurch: 6 of 6 checks passed' build/model/tb_wurch.log

model-sweep:
	$(PYTHON) model/sweep.py --out $(MODEL_SWEEP) $(MODEL_PARAMETERS)

# the model bench fits a table at each corner on the extracted core, then the sweep runs on those tables
MODEL_CORNERS := tt_3v3_25,ss_3v0_m40,ff_3v6_125

model: layout-extract
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 3 --out build/model/signoff
	$(MAKE) --no-print-directory model-sweep MODEL_SWEEP=runs/model_sweep.csv \
		MODEL_PARAMETERS="$(foreach corner,$(subst $(comma), ,$(MODEL_CORNERS)),build/model/signoff/spec/model/$(corner)/parameters.txt)"

# datasheet and its curves from the runs that exist, with what no run made listed on stderr
datasheet:
	test -x build/venv/bin/python || { python3 -m venv build/venv && build/venv/bin/pip install -q -r requirements.txt; }
	build/venv/bin/python doc/datasheet.py

test: pytest layout-extract model-test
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
