CORNER ?= typical
# mismatch samples of a one-bench run; SAMPLES= runs those that the bench's rows ask for
SAMPLES ?= 0
JOBS ?= 2
VENV = build/venv
PYTHON = $(VENV)/bin/python
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
SIGNOFF = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff
# SCHEMATIC=1: the datasheet's plots and the tracking_range records with the offset loop's schematic,
# for a drawn offset loop that does not match it yet
VIEW = $(if $(SCHEMATIC),--schematic)

SEQUENCER_RTL = rtl/lulvga_sequencer_cosim.sv rtl/lulvga_sequencer.sv
BENCHES = gain_steps channel_ac settling offset distortion power noise \
          vi_loop cmfb_loop miller_amp offset_loop bias_startup power_up model

.PHONY: all setup rtl switch-levels probe-cells power-up-clock layout folded layout-picture levels crossings tracking-range \
        settling-offsets settling-long-window settling-slowest-pairs model-records flow datasheet-plots datasheet-table sequencer-tb reset-test run-time side-by-side test signoff clean $(BENCHES)

all: rtl

# Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# sequencer for d_cosim
rtl: build/rtl/lulvga_sequencer_cosim.vvp build/rtl/lulvga_sequencer_cosim.spice

build/rtl/lulvga_sequencer_cosim.vvp: $(SEQUENCER_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(SEQUENCER_RTL)

# d_cosim opens sim_args from the simulator's working folder, so the model names the vvp file by its
# absolute path. signoff links such a path into its run folder, and ngspice lowers its case.
build/rtl/lulvga_sequencer_cosim.spice: build/rtl/lulvga_sequencer_cosim.vvp
	printf '%s\n' '* written by make rtl' \
	  '.model lulvga_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"]' > $@

# static switch levels for the benches
switch-levels: benches/switch_levels.spice

benches/switch_levels.spice: scripts/switch_levels.py lulvga/decode.py
	PYTHONPATH=. python3 scripts/switch_levels.py $@

# offset_loop with its Miller outputs on ports, for the miller_amp bench
probe-cells: benches/probe_cells.spice

benches/probe_cells.spice: scripts/probe_cells.py cells/offset_loop.spice
	python3 scripts/probe_cells.py --output $@

# drawn offset loop
layout: build/gds/offset_loop.gds

# its extracted netlist with each device's parallel fingers folded into one, as the channel's
# benches simulate it
folded: build/folded/offset_loop.spice

build/gds/offset_loop.gds: scripts/layout_offset_loop.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) scripts/layout_offset_loop.py --output $@

# from the block's own configuration, which simulates the extraction as it is
build/extracted/offset_loop.spice: build/gds/offset_loop.gds cells/offset_loop.spice cells/miller_amp.spice
	$(SIGNOFF) extract signoff/offset_loop.toml offset_loop

build/folded/offset_loop.spice: build/extracted/offset_loop.spice scripts/fold_extracted.py
	python3 scripts/fold_extracted.py $< --output $@

# the power-up bench's clock, from its reset release, its code step and the sequencer's windows
power-up-clock: benches/power_up_clock.spice

benches/power_up_clock.spice: scripts/power_up_clock.py lulvga/bench_clock.py benches/power_up.sp rtl/lulvga_sequencer.sv
	PYTHONPATH=. python3 scripts/power_up_clock.py $@

# the committed picture, redrawn after a layout change
layout-picture: build/gds/offset_loop.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) scripts/plot_layout.py --gds $< --output doc/offset_loop_layout.png

# saturation margins, Miller room and the level plan's nodes at code 42, at every corner. The
# rows' verdicts are printed but stop nothing; a run that printed no figures does.
LEVELS_RUNS = build/signoff/lulvga.sim.levels/spec/levels

levels: setup rtl layout folded
	for corner in typical slow_cold fast_hot; do \
	  $(SIGNOFF) sim -j 1 signoff/lulvga.toml levels --corner $$corner --samples 0 --at code=42 --at vos=0; \
	  echo "levels at $$corner, code 42:"; \
	  grep -q ' = ' $(LEVELS_RUNS)/$${corner}_code_42*/command.log || exit 1; \
	  cat $(LEVELS_RUNS)/$${corner}_code_42*/command.log; \
	done

# recorded settling runs at typical, not in CI: input offsets of 0 and 5 mV, and a low-gain
# window ten times longer (FAST_CYCLES 40) from a copy of the wrapper in its own build folder
LONG_WINDOW = build/rtl_long_window

settling-offsets: setup rtl layout folded
	$(SIGNOFF) sim signoff/lulvga.toml settling_offset0 settling_offset5 --corner typical -j 2

$(LONG_WINDOW)/lulvga_sequencer_cosim.vvp: $(SEQUENCER_RTL)
	mkdir -p $(@D)
	sed 's/lulvga_sequencer sequencer (/lulvga_sequencer #(.FAST_CYCLES(40)) sequencer (/' \
	  rtl/lulvga_sequencer_cosim.sv > $(@D)/lulvga_sequencer_cosim.sv
	grep -q 'FAST_CYCLES(40)' $(@D)/lulvga_sequencer_cosim.sv
	$(IVERILOG) -g2012 -Wall -o $@ $(@D)/lulvga_sequencer_cosim.sv rtl/lulvga_sequencer.sv

# the model's three slowest code pairs of each corner on transistors, from the last make model-records,
# each pair and its way back in a folder of its own under build/records/slowest
settling-slowest-pairs: setup rtl layout folded
	mkdir -p build/records
	$(PYTHON) scripts/slowest_pairs.py build/records/model > build/records/slowest_pairs.txt
	xargs -P $(JOBS) -L 1 sh -c '$(SIGNOFF) sim records/records.toml settling_pair --corner "$$0" --samples 0 \
	  --at first="$$1" --at second="$$2" --out "build/records/slowest/$$0_$$1_$$2"' < build/records/slowest_pairs.txt

settling-long-window: setup rtl layout folded $(LONG_WINDOW)/lulvga_sequencer_cosim.vvp
	$(SIGNOFF) sim signoff/lulvga.toml settling_long_window --corner typical

# one bench at one corner: make settling CORNER=slow_cold
$(BENCHES): setup rtl layout folded
	$(SIGNOFF) sim signoff/lulvga.toml $@ --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

# the sequencer's self-checking testbench and its reset test, in Icarus
sequencer-tb:
	$(SIGNOFF) sim signoff/lulvga.toml sequencer_tb --corner typical

reset-test:
	$(SIGNOFF) sim signoff/lulvga.toml reset_test --corner typical

# records outside CI, written into the design notes
crossings: setup rtl layout folded
	$(SIGNOFF) run -j $(JOBS) records/crossings.toml

# the model's records at every corner: gain error over every code, integrated noise, settling
# over every code pair (model_gain.csv and model_settling.csv in each run folder)
model-records: setup rtl layout folded
	$(SIGNOFF) sim -j 3 records/records.toml model_records --corner typical,slow_cold,fast_hot --samples 0 \
	  --out build/records/model

TRACKING_OFFSETS = -20m,-13m,-10m,-5m,0,5m,10m,13m,20m

tracking-range: setup rtl layout folded
	$(SIGNOFF) sim -j $(JOBS) records/records.toml tracking_range --corner typical,slow_cold,fast_hot \
	  --at code=0,42 --at vos=$(TRACKING_OFFSETS) --out build/records/tracking_range $(VIEW)

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	python3 -m lulvga.flow --run-dir build/flow

# the datasheet's plots in doc/: gain_steps at typical, channel_ac and settling at typical and
# slow_cold, and the tracking_range records
TRACKING_RUNS = build/records/tracking_range/spec/tracking_range
PLOT = PYTHONPATH=. $(PYTHON) scripts/plot_datasheet.py

# The tracking_range records take long, so an existing set is used as it is. Run make
# tracking-range to renew it after a change to the channel.
$(TRACKING_RUNS):
	$(MAKE) tracking-range

datasheet-plots: setup rtl layout folded | $(TRACKING_RUNS)
	$(SIGNOFF) sim signoff/lulvga.toml gain_steps --corner typical --samples 0 $(VIEW)
	$(SIGNOFF) sim -j $(JOBS) signoff/lulvga.toml channel_ac --corner typical,slow_cold --samples 0 \
	  --at code=0,21,42 $(VIEW)
	$(SIGNOFF) sim -j $(JOBS) signoff/lulvga.toml settling --corner typical,slow_cold --samples 0 $(VIEW)
	$(PLOT) gain
	$(PLOT) response
	$(PLOT) settling
	$(PLOT) tracking

# the datasheet's electrical characteristics from the last whole run in build/signoff/lulvga
RUN ?= the whole run in build/signoff/lulvga
datasheet-table:
	python3 scripts/datasheet_table.py build/signoff/lulvga/spec "$(RUN)" doc/datasheet_characteristics.rst

# the last whole run's ngspice time, bench by bench, in core-minutes (scripts/run_time.py says
# what it measures)
run-time:
	python3 scripts/run_time.py build/signoff/lulvga build/signoff/offset_loop

# every figure of two whole runs side by side, into records/side_by_side.txt: OLD the old run's
# folder, OLD_NAME and NEW_NAME the runs as the record names them
side-by-side:
	python3 scripts/compare_runs.py $(OLD) build/signoff/lulvga --old-name "$(OLD_NAME)" --new-name "$(NEW_NAME)" \
	  > records/side_by_side.txt

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout folded
	$(SIGNOFF) run signoff/lulvga.toml
	$(SIGNOFF) run signoff/offset_loop.toml

clean:
	rm -rf build
