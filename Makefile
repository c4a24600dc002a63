SHELL := bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/gatlog.toml
RTL := rtl/gatlog_trim.sv rtl/gatlog_trim_cosim.sv
VVP := build/gatlog_trim.vvp
GDS := build/gds/gatlog_core.gds
MODEL := model/gatlog.sv rtl/gatlog_trim.sv benches/model_bench.sv
MODEL_VVP := build/model/model_bench.vvp
RECORDS := build/records
CONFIGS := signoff/gatlog.toml signoff/gatlog_core.toml
STEPS := build unit trim-logic lock signoff

# no __pycache__ beside the sources
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: trim build model test unit trim-logic flow logic lock signoff crossings clean

trim: $(VVP) $(GDS)
	@status=0; \
	signoff sim $(CONFIG) trim --corner tt --samples 0 | tee build/trim_tt.log || status=$$?; \
	echo; \
	grep -E 'code=.*f0_hz=' build/trim_tt.log || { echo "trim: no line with code and f0_hz"; status=1; }; \
	exit $$status

build: $(VVP) $(GDS) $(MODEL_VVP)

$(VVP): $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s gatlog_trim_cosim -o $@ $(RTL)

# the model bench at the model's own defaults; the model bench compiles its own copy with each corner's
# parameters
model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL)
	@mkdir -p $(@D)
	: > $(@D)/model_parameters.svh
	iverilog -g2012 -Wall -I $(@D) -s model_bench -o $@ $(MODEL)

unit:
	$(PYTHON) tests/run_unit.py

trim-logic:
	bash tests/trim_logic/run.sh

# the kit's stock flow on the trim logic, routed and timed at slow and fast, in build/flow
flow:
	bash flow/run.sh

# the self-checking bench of the trim logic around the model, and the reset test, in build/logic
logic:
	bash benches/logic.sh

# the crossings configuration is not run in CI, so CI only checks that it still reads
lock:
	signoff lock
	signoff validate signoff/crossings.toml
	signoff validate signoff/model_records.toml

# the crossings of the specification's ranges (Crossings of the ranges), outside CI, about 15 minutes
crossings: $(VVP) $(GDS)
	signoff sim signoff/crossings.toml trim dc_table comparator --samples 0 \
		--corner slow_cold_1v3,fast_hot_1v1,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot $(if $(CORES),-j $(CORES))

# CORES limits a run on a shared machine, since signoff takes every core by default. The
# configurations run side by side, each with its own log, so that the short one fills the cores
# that the long one leaves idle near its end; every configuration runs even after one fails.
signoff: $(VVP) $(GDS)
	@mkdir -p build; status=0; pids=(); \
	for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		signoff run $$config $(if $(CORES),-j $(CORES)) > $$log 2>&1 & pids+=($$!); \
	done; \
	for pid in "$${pids[@]}"; do wait $$pid || status=$$?; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# every step runs even after one fails, so the summary counts them all
test:
	@passed=0; failed=0; \
	for step in $(STEPS); do \
		echo "== $$step"; \
		start=$$(date +%s); \
		if $(MAKE) --no-print-directory $$step; then \
			result=passed; passed=$$((passed + 1)); \
		else \
			result=FAILED; failed=$$((failed + 1)); \
		fi; \
		echo "== $$step $$result in $$(($$(date +%s) - start)) s"; \
	done; \
	echo "== signoff/pending"; \
	if [ -f signoff/pending ]; then awk 1 signoff/pending; else echo "signoff/pending does not exist"; fi; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf build

# the datasheet's curves, outside CI: plot-data runs the trim and thd benches at the three corners and
# the noise bench at tt into build/plots; plots draws doc/datasheet_*.png from those runs and from the
# model's records (make model-records)
.PHONY: plot-data plots
plot-data: $(VVP) $(GDS)
	signoff sim $(CONFIG) trim --corner tt,slow,fast --samples 0 --out build/plots/trim $(if $(CORES),-j $(CORES))
	signoff sim $(CONFIG) thd --corner tt,slow,fast --samples 0 --out build/plots/thd $(if $(CORES),-j $(CORES))
	signoff sim $(CONFIG) noise --corner tt --samples 0 --out build/plots/noise

plots:
	$(PYTHON) scripts/plot_datasheet.py

# drawn core, and the committed picture of it in doc
.PHONY: gds
gds: $(GDS)

$(GDS): layout/gatlog_core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

doc/gatlog_core_layout.png: layout/plot_layout.py build/gds/gatlog_core.gds
	klayout -zz -r $<

# share of each device group in the mismatch spread of f0, for doc/mismatch.rst; about 100 minutes at -j 2
.PHONY: mismatch
mismatch:
	$(PYTHON) scripts/mismatch_share.py

# long records of the model (doc/model.rst), outside CI: the model bench at three corners, its block runs
# over 20 mismatch samples and at three temperatures, then the records on the model; about 40 minutes at
# two runs at a time
.PHONY: model-corners model-blocks model-records
model-corners: $(VVP) $(GDS) $(MODEL_VVP)
	signoff sim $(CONFIG) model --corner tt,slow,fast --samples 0 -j 2 --out $(RECORDS)/corners

model-blocks: $(VVP) $(GDS)
	-signoff sim signoff/model_records.toml model_blocks --corner tt --samples 20 -j 2 --out $(RECORDS)/blocks_mismatch
	signoff sim signoff/model_records.toml model_blocks --corner tt --samples 0 --at temp=0,27,70 -j 2 \
		--out $(RECORDS)/blocks_temperature

model-records: model-corners model-blocks
	$(PYTHON) scripts/model_records.py all
