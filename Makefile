PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MODEL_RUN := build/model/spec/model/tt
MODEL_PARAMS := $(MODEL_RUN)/model_params.svh

.PHONY: column tile test pytest gds signoff model model-corners model-records sequencer seqflow datasheet biasstart-slow crossings slowrate-sweep generate clean

# the whole column at tt: its levels, errors, step and linearity
column: gds
	signoff sim signoff/olivecolumn.toml column --corner tt --samples 0

# the tile of four columns at tt: wrong reads, crosstalk, the phases at the far column, supply and wake
tile: gds
	signoff sim signoff/olivecolumn.toml tile --corner tt

test: pytest gds signoff

pytest:
	$(PYTHON) -m pytest -q tests

gds:
	$(PYTHON) layout/opamp.py build/gds/opamp.gds
	$(PYTHON) layout/cim_cell.py build/gds/cim_cell.gds
	$(PYTHON) layout/cim_array.py build/gds/cim_array.gds

# the configurations run side by side, each in its own build/signoff folder, and print in turn
signoff: gds
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff.$$name.log 2>&1; echo $$? > build/signoff.$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; cat build/signoff.$$name.log; \
		[ "$$(cat build/signoff.$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# the bias generator on a 200 us supply ramp, about 2 minutes of CPU a corner
biasstart-slow:
	@for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
		signoff sim signoff/long/olivecolumn-ramps.toml biasstart_200us --corner $$corner || exit 1; \
	done

# each block's shortest bench once at the crossings of signoff/long, CROSSING_JOBS runs at a time
# a missed row is printed and the runs go on; only a run without figures fails the target
CROSSING_JOBS ?= 2
CROSSINGS := ss_cold_high ff_hot_low ff_cold_high ss_fastpass_low ss_fastpass_high ff_slowpass_low ff_slowpass_high
crossings: gds
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
		echo cell-crossings cell $$corner; \
		echo array-crossings cim_array $$corner; \
		for bench in strongarm phases biasstart biasstart_1us loop settle; do echo crossings $$bench $$corner; done; \
	done | xargs -L 1 -P $(CROSSING_JOBS) sh -c '\
		log=build/crossings/$$1.$$2.txt; \
		signoff sim signoff/long/$$0.toml $$1 --corner $$2 -j 1 --out build/crossings/$$1/$$2 > $$log 2>&1; \
		status=$$?; \
		cat $$log; \
		if ! grep -q "^Not a sign-off" $$log || grep -q ", not measured" $$log || { [ $$status -ne 0 ] && ! grep -q ", missed" $$log; }; then \
			echo "$$1 at $$2 gave no figures, see $$log" > build/crossings/$$1.$$2.failed; \
		fi; \
		true'
	@echo "missed rows:"; grep -h "^row .*, missed" build/crossings/*.txt || echo "none"
	@if ls build/crossings/*.failed > /dev/null 2>&1; then cat build/crossings/*.failed; exit 1; fi

# the slow-rate read with clk low 150, 250, 450 and 950 ns at every corner, two runs at a time
slowrate-sweep: gds
	@rm -rf build/sweep && mkdir -p build/sweep
	@for bench in slowrate_150 slowrate_250 slowrate_450 slowrate; do \
		for corner in tt ss_cold ff_hot sf_cold fs_hot; do echo $$bench $$corner; done; \
	done | xargs -L 1 -P 2 sh -c '\
		signoff sim signoff/long/slowrate-sweep.toml $$0 --corner $$1 -j 1 --out build/sweep/$$0/$$1 \
			> build/sweep/$$0.$$1.txt 2>&1; grep -h "^$$0 $$1:" build/sweep/$$0.$$1.txt \
			|| { echo "$$0 at $$1 gave no figures"; touch build/sweep/failed; }'
	@! test -f build/sweep/failed

# block runs, the model and the sequencer-driven transistor column at tt, about 7 minutes of CPU
model: gds
	signoff sim signoff/olivecolumn.toml model --corner tt --out build/model

# the same at the four other corners, one core each; every corner's figures are printed, misses
# too, and a run that gives no figure fails the target
model-corners: gds
	@rm -rf build/model-corners && mkdir -p build/model-corners
	@for corner in ss_cold ff_hot sf_cold fs_hot; do echo $$corner; done | xargs -P 4 -I CORNER sh -c '\
		signoff sim signoff/olivecolumn.toml model --corner CORNER -j 1 --out build/model-corners/CORNER \
			> build/model-corners/CORNER.txt 2>&1; cat build/model-corners/CORNER.txt'
	@grep -h "^row" build/model-corners/*.txt
	@for corner in ss_cold ff_hot sf_cold fs_hot; do \
		grep -q "^row model, m.* at $$corner" build/model-corners/$$corner.txt || { echo "model at $$corner gave no figure"; exit 1; }; \
	done

$(MODEL_PARAMS):
	$(MAKE) model

# every weight pattern, 100000 seeded random pairs and the supply sweep, on the model with the
# parameters of the last `make model`, which runs first where there is none
model-records: $(MODEL_PARAMS)
	iverilog -g2012 -Wall -I $(MODEL_RUN) -o build/model/records.vvp \
		model/olivecolumn_cells.sv model/olivecolumn.sv tb/model_records.sv
	vvp -n build/model/records.vvp +patterns +random +seed=1 +pairs=100000 +supply

# the sequencer's Icarus benches and its flow
sequencer:
	$(PYTHON) scripts/seqbench.py

seqflow:
	$(PYTHON) scripts/seqflow.py

# plots of the datasheet from the model run and the loop, power and noise benches at tt; needs matplotlib
datasheet: model
	signoff sim signoff/olivecolumn.toml loop --corner tt --out build/datasheet/loop
	signoff sim signoff/olivecolumn.toml power --corner tt --out build/datasheet/power
	signoff sim signoff/long/datasheet.toml noise --corner tt --out build/datasheet/noise
	$(PYTHON) scripts/datasheet_plots.py build/model/spec/model/tt build/datasheet doc/datasheet

generate:
	$(PYTHON) scripts/netlists.py
	$(PYTHON) scripts/benches.py

clean:
	rm -rf build
