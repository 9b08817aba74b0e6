# doublet-phase build and test

CONFIG := signoff/pulse_dll.toml
SIGNOFF := signoff
export TMPDIR ?= /tmp

.PHONY: all typical test unit pulse_map phase_selector line check_generated accuracy signoff clean

all: pulse_map phase_selector line

# Regenerate the synthesised code mapping
pulse_map:
	yosys -q -c scripts/synth_pulse_map.tcl

# Regenerate the selector tree
phase_selector:
	python3 scripts/gen_phase_selector.py cells/phase_selector.sp

# Regenerate the delay line array
line:
	python3 scripts/gen_delay_line.py cells/delay_line.sp

# Fail when a committed netlist differs from a fresh generation
check_generated: pulse_map phase_selector line
	git diff --exit-code -- cells

# Typical-corner lock and pulse runs
typical:
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at fref=4e8 --at start=0
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at fref=2e8 --at start=0
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

# Step accuracy of the DNL bench against a 1 ps step
accuracy:
	$(SIGNOFF) sim $(CONFIG) dnl --corner tt --samples 2 --at accuracy=1

# Project tests
unit:
	tclsh tests/measure_test.tcl
	sh tests/run_pulse_map.sh

# Everything CI runs: own tests, the whole sign-off, then the open items
test: unit check_generated
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
