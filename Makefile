# talon-rail

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp
PYTHON_EXE ?= /opt/eda/bin/python
JOBS ?= $(shell nproc)
space := $(subst ,, )
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gds pictures calibrate test check results datasheet-plots model-stats crossings dac-crossings pending clean

all: cosim gds

# Drawn cells, built from layout/draw.py and never committed
gds:
	$(PYTHON_EXE) layout/draw.py

# Pictures of the drawn cells for the README, committed
pictures: gds
	$(PYTHON_EXE) layout/render.py

setup:
	bash scripts/setup.sh

# Main job: the whole circuit's calibration at typical
calibrate: setup all
	signoff sim signoff/talon_rail.toml calibrate --corner tt

# Project tests, then the whole sign-off on every configuration
test: setup all
	bash scripts/check.sh $(JOBS) $(CONFIGS)

check: test

# Results table of the README: reads the last whole `signoff run` in build/signoff/talon_rail, then runs tt benches of the rows set at other corners
TT_BENCHES := loadreg ea_bias mux swing drift dac_range
results:
	signoff sim signoff/talon_rail.toml -D worker=_tt $(TT_BENCHES) --corner tt -j $(JOBS)
	RESULTS_README=1 /usr/bin/python3 scripts/results_table.py build/signoff/talon_rail "build/signoff/talon_rail_tt.sim.$(subst $(space),+,$(TT_BENCHES))"

# Datasheet plots, committed: the curves that the benches wrote in the last whole `signoff run`
DATASHEET_RUN ?= build/signoff/talon_rail
datasheet-plots:
	/usr/bin/python3 scripts/plot_datasheet.py $(DATASHEET_RUN) doc/datasheet

# Model over many seeds at tt and ff_hot, outside CI: block runs only, results in doc/model-stats.md
model-stats: setup all
	signoff sim corners/model_stats.toml -D worker=_stats model_blocks --corner tt,ff_hot -j $(JOBS) --out build/model_stats | tee build/model_stats.log
	/usr/bin/python3 scripts/model_stats.py build/model_stats doc/model-stats.md doc/datasheet/output_error.png

# Corner crossings, outside CI: each block's shortest bench once at every crossing of corners/crossings.toml
CROSSINGS := ss_cold_1v95,ff_hot_1v5,ss_cold_rc_low_1v5,ss_cold_rc_low_1v95,ff_hot_rc_high_1v5,ff_hot_rc_high_1v95
CROSSING_BENCHES := calibrate loop loadstep swing cz_ratio ea_bias dac_range mux comparator
crossings: setup all
	signoff sim corners/crossings.toml -D worker=_crossings $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 4 -j $(JOBS) --out build/crossings | tee build/crossings.log
	/usr/bin/python3 scripts/crossings_table.py build/crossings > build/crossings.md

# Trim range at every crossing of process, supply end and temperature end, outside CI: 24 samples each
DAC_CROSSINGS := $(CROSSINGS),tt_cold_1v5,tt_cold_1v95,tt_hot_1v5,tt_hot_1v95,ss_hot_1v95,ff_cold_1v5,ff_cold_1v95
dac-crossings: setup all
	signoff sim corners/crossings.toml -D worker=_dac_crossings dac_range --corner $(DAC_CROSSINGS) -j $(JOBS) --out build/dac_crossings | tee build/dac_crossings.log

pending:
	@cat signoff/pending

clean:
	rm -rf build

include flow/logic.mk
