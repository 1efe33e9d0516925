# Voltage-gap readout channel

PYTHON ?= python3
OSDI := build/nanowire.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/*_tb.sp)

.PHONY: all model channel test unit signoff f1 blocks clean

all: channel

model: $(OSDI)

$(OSDI): models/nanowire.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Run the channel with the 1 uA wire and print its figures
channel: $(OSDI)
	signoff sim signoff/channel.toml gap_1u --corner $(CORNER)
	@cat build/signoff/channel.sim.gap_1u/spec/table.md

unit: $(OSDI)
	$(PYTHON) -m pytest -v

signoff: $(OSDI)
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

clean:
	rm -rf build
