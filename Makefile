RTL       := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
COSIM_DIR := build/cosim
CONFIGS   := $(wildcard signoff/*.toml)
LIMITS    := $(wildcard signoff/*.limits.toml)
JOBS      ?= $(shell nproc)
# the klayout.db module of the host's KLayout, with the kit's PCells
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

setup: cosim
	python3 -m pip install --quiet --disable-pip-version-check scipy pytest

check: test signoff

# every configuration in signoff/, whole; the included limits files are not configurations
signoff: cosim layout
	@echo 'signoff/pending:' && cat signoff/pending
	for config in $(filter-out $(LIMITS),$(CONFIGS)); do signoff run -j $(JOBS) $$config || exit 1; done

coefficients:
	PYTHONPATH=python python3 -m dacsmoothingfilter.coefficients

# transistor calibration records outside CI on seeds 1 to 16 at slow_cold; seeds 1 to 3 are the
# sign-off's own calibration runs, and no other whole-IP calibration runs seeds 4 to 16
SEEDS ?= 16
calibration-seeds: cosim layout
	signoff sim signoff/dacsmoothingfilter.toml calibration --corner slow_cold --samples $(SEEDS) -j $(JOBS) --out build/records/calibration_seeds
	PYTHONPATH=python python3 -m dacsmoothingfilter.seed_record build/records/calibration_seeds/spec/calibration

# untrimmed offset of the whole IP on seeds 1 to 8 at every corner, which names the worst seed
calibration-untrimmed: cosim layout
	for corner in tt slow_cold fast_hot; do \
	  signoff sim records/records.toml untrimmed --corner $$corner --samples 8 -j $(JOBS) --out build/records/untrimmed/$$corner || exit 1; done

# transistor calibration through the worst seed, make calibration-worst CORNER=slow_cold SEED=5;
# signoff runs samples 1 to SEED and takes no fewer than 2
calibration-worst: cosim layout
	@test -n "$(CORNER)" -a -n "$(SEED)" || { echo "calibration-worst needs CORNER and SEED"; exit 1; }
	signoff sim signoff/dacsmoothingfilter.toml calibration --corner $(CORNER) --samples $(if $(filter 1,$(SEED)),2,$(SEED)) -j $(JOBS) --out build/records/calibration_worst_$(CORNER)

calibration-dac-full: cosim layout
	signoff sim signoff/dacsmoothingfilter.toml calibration --corner fast_hot --samples 2 --at level=1 -j $(JOBS) --out build/records/calibration_dac_full

# shortest bench of every block at the crossings of the supply, temperature and passive ranges;
# the clock generator and the strobe with mismatch samples 1 to 3, as in the sign-off
CROSSINGS := slow_cold_high,fast_hot_low,tt_passives_wcs,tt_passives_bcs
crossings: cosim layout
	for bench in stability headroom switch comparator trim settling; do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) -j $(JOBS) --out build/records/crossings/$$bench || exit 1; done
	for bench in clkgen strobe; do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSINGS) --samples 3 -j $(JOBS) --out build/records/crossings/$$bench || exit 1; done

# drawn integrator core, read by both configurations; the ota is simulated from Magic's
# extraction with its fingers merged, since one device a finger costs ten times the run time
# the kit's PCell library writes and deletes fixed names in the temporary folder, so two builds
# at once (the sign-off's fault copies) each get a folder of their own
layout:
	mkdir -p build/layout/tmp
	TMPDIR=build/layout/tmp $(KLAYOUT_PYTHON) layout/core.py build/layout
	signoff extract layout/extract.toml ota
	PYTHONPATH=python python3 -m dacsmoothingfilter.fingers build/extracted/ota.spice cells/ota.spice build/layout/ota_extracted.spice

# pictures of the drawn cells, committed under doc/layout/
layout-images:
	mkdir -p build/layout/tmp
	TMPDIR=build/layout/tmp $(KLAYOUT_PYTHON) layout/core.py build/layout doc/layout

# datasheet curves and table from a finished signoff run, for example
# make datasheet-plots RUN=build/signoff/dacsmoothingfilter THD=build/runs/thd_sweep
# MODEL names another run that holds the model bench at every corner; NO_MODEL=1 leaves the model curves out
datasheet-plots: datasheet-table
	@test -n "$(THD)" || { echo "$@ needs THD=output folder of make datasheet-thd"; exit 1; }
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 python/datasheet_plots.py $(RUN) --thd $(THD) $(if $(MODEL),--model $(MODEL)) $(if $(filter 1,$(NO_MODEL)),--without-model)

datasheet-table:
	@test -n "$(RUN)" || { echo "$@ needs RUN=output folder of signoff run"; exit 1; }
	python3 python/datasheet_table.py $(RUN)

# THD against output amplitude at tt; amp is the sine amplitude a side, so 0.4 gives 0.8 Vpp differential out
THD_AMPLITUDES ?= 0.1,0.2,0.3,0.35,0.4
datasheet-thd: cosim layout
	signoff sim signoff/dacsmoothingfilter.toml thd --corner tt --at amp=$(THD_AMPLITUDES) -j $(JOBS) --out build/runs/thd_sweep

include model/model.mk

.PHONY: setup check signoff cosim test coefficients layout layout-images calibration-seeds calibration-dac-full calibration-untrimmed calibration-worst crossings datasheet-plots datasheet-table datasheet-thd

cosim: $(COSIM_DIR)/cal_ctrl_cosim.so

# vlnggen names its library after the first .v file among its arguments, so
# the wrapper is linked in under that extension and -sv keeps it SystemVerilog.
$(COSIM_DIR)/cal_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/cal_ctrl_cosim.sv) $(COSIM_DIR)/cal_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module cal_ctrl_cosim $(abspath rtl/cal_ctrl.sv) cal_ctrl_cosim.v
	test -f $@

test:
	python3 -m pytest -q
