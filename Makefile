# Voltage-gap readout channel

PYTHON ?= python3
OSDI := build/nanowire.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: all model layout layout-plot channel test unit signoff f1 blocks ramp-mismatch ramp-mismatch-fast corner-crossings jitter \
        model-parameters cases model-sweep model-sweep-record plots clean

all: channel

model: $(OSDI)

$(OSDI): models/nanowire.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the hold core, the fault comparators and the crossing kick with Magic into build/layout
CORE_LAYOUTS := $(foreach cell,hold_pair hold_ota cross_comp,build/layout/$(cell).gds)
LAYOUTS := $(CORE_LAYOUTS) build/layout/fault_comp.gds build/layout/crossing_kick.gds
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

$(CORE_LAYOUTS) &: layout/core.tcl layout/common.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	$(MAGIC) layout/core.tcl

build/layout/fault_comp.gds: layout/fault_comp.tcl layout/common.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	$(MAGIC) layout/fault_comp.tcl

build/layout/crossing_kick.gds: layout/crossing_kick.tcl layout/common.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	$(MAGIC) layout/crossing_kick.tcl

# Picture of the drawn core for the documents
layout-plot: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py

# Run the channel with the 1 uA wire and print its figures
channel: $(OSDI) $(LAYOUTS)
	signoff sim signoff/channel.toml gap_1u --corner $(CORNER)
	@cat build/signoff/channel.sim.gap_1u/spec/table.md

unit: $(OSDI)
	$(PYTHON) -m pytest -v

signoff: $(OSDI) $(LAYOUTS)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

# Hold loop near a crossing and VG settling before a turn, outside CI
f1: $(OSDI)
	{ echo "make f1: $(PYTHON) scripts/run_bench.py benches/f1_loop.sp (schematic, tt)"; \
	  $(PYTHON) scripts/run_bench.py benches/f1_loop.sp; } 2>&1 | tee doc/f1_runs.txt

# Block testbenches at the typical corner
blocks: $(OSDI)
	$(PYTHON) scripts/run_bench.py $(BLOCK_BENCHES)

# Ramp halves over 30 mismatch samples at the slow and at the fast corner, outside CI
RAMP_MC_OUT ?= build/signoff/ramp_mismatch
RAMP_MC_JOBS ?= 2
define ramp_mismatch
	{ echo "make $@: signoff sim signoff/channel.toml ramp --corner $(1) --samples 30 (schematic)"; \
	  signoff sim signoff/channel.toml ramp --corner $(1) --samples 30 -j $(RAMP_MC_JOBS) --out $(RAMP_MC_OUT)/$(1); \
	  echo "Halves of each sample (test halves with TEST high), from its run log:"; \
	  for log in $(RAMP_MC_OUT)/$(1)/spec/ramp/$(1)_sample_*/run.log; do \
	    echo "$$(basename $$(dirname $$log)): $$(grep -h '^t_up_ms\|^t_dn_ms\|^test_up_ms\|^test_dn_ms' $$log | tr '\n' ' ')"; \
	  done | sort -V; } 2>&1 | tee $(2)
endef

ramp-mismatch: $(OSDI)
	$(call ramp_mismatch,ss_cold,doc/ramp_mismatch_runs.txt)

ramp-mismatch-fast: $(OSDI)
	$(call ramp_mismatch,ff_hot,doc/ramp_mismatch_ff_hot_runs.txt)

# Block testbenches at the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := ff_hot_low_supply ss_cold_passives_low ff_hot_passives_high
corner-crossings: $(OSDI) $(LAYOUTS)
	{ echo "make corner-crossings: $(PYTHON) scripts/run_bench.py (schematic) at $(CROSSINGS)"; \
	  $(PYTHON) scripts/run_bench.py $(BLOCK_BENCHES) $(addprefix --corner ,$(CROSSINGS)); \
	  echo "make corner-crossings: signoff sim signoff/channel.toml core --corner ff_hot --at vdd=4.5 (extracted core)"; \
	  signoff sim signoff/channel.toml core --corner ff_hot --at vdd=4.5 --samples 0; } 2>&1 \
	  | tee doc/corner_crossing_runs.txt

# XFLAG timing jitter, an estimate from .noise at tt, outside CI
jitter: $(OSDI)
	{ echo "make jitter: $(PYTHON) scripts/run_bench.py benches/xflag_jitter.sp (schematic, tt; an estimate from .noise)"; \
	  $(PYTHON) scripts/run_bench.py benches/xflag_jitter.sp; } 2>&1 | tee doc/jitter_runs.txt

# Model parameters at the typical corner, which the logic bench cases are made from
model-parameters: $(OSDI) $(LAYOUTS)
	signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/work/model_parameters
	$(PYTHON) -c "import json, sys; data = json.load(open(sys.argv[1])); \
	  data['generated'] += ' (make model-parameters: signoff sim signoff/channel.toml model --corner tt; hold core extracted, other blocks schematic)'; \
	  json.dump(data, open(sys.argv[2], 'w'), indent=2)" \
	  build/work/model_parameters/spec/model/tt/model_parameters.json tests/cases/model_parameters_tt.json

# Logic bench cases from the channel model
cases:
	$(PYTHON) scripts/make_cases.py tests/cases/model_parameters_tt.json

# Gap on the model against the wire's peak and the sweep rate at every corner, outside CI
SWEEP_CORNERS := tt ss_cold ff_hot
model-sweep: $(OSDI) $(LAYOUTS)
	{ for corner in $(SWEEP_CORNERS); do \
	    echo "make model-sweep: signoff sim signoff/channel.toml model_sweep --corner $$corner (model; parameters from the extracted hold core and the schematic ramp)"; \
	    signoff sim signoff/channel.toml model_sweep --corner $$corner --samples 0 --out build/work/model_sweep_$$corner || exit 1; \
	  done; } 2>&1 | tee build/work/model_sweep.log
	$(MAKE) --no-print-directory model-sweep-record

# Figures of the last model-sweep, one line each, from each corner's own log
model-sweep-record:
	{ cat build/work/model_sweep.log; \
	  for corner in $(SWEEP_CORNERS); do \
	    echo "Figures at $$corner:"; \
	    grep ' = ' build/work/model_sweep_$$corner/spec/model_sweep/$$corner/command.log | sed "s/^/$$corner: /"; \
	  done; } > doc/model_sweep_runs.txt

# Datasheet plots from the recorded runs
plots:
	$(PYTHON) scripts/plot_datasheet.py

clean:
	rm -rf build
