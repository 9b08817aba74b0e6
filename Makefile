# doublet-phase build and test

CONFIG := signoff/pulse_dll.toml
LINE_CONFIG := signoff/delay_line.toml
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
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at fref=4e8 --at start=0 --at gap=0
	$(SIGNOFF) sim $(CONFIG) lock --corner tt --at fref=2e8 --at start=0 --at gap=0
	$(SIGNOFF) sim $(CONFIG) pulse --corner tt

# Step accuracy of the DNL bench against a 2 ps step
accuracy:
	$(SIGNOFF) sim $(CONFIG) dnl_accuracy --corner tt --at accuracy=1

# Held-control tuning of the line in the 200 and 400 MHz bands at every corner
.PHONY: tuning
tuning:
	for corner in tt ss_cold ff_hot; do \
		for band in 1 3; do \
			$(SIGNOFF) sim $(CONFIG) tuning --corner $$corner --at band=$$band || exit 1; \
		done; \
	done

# Project tests
unit:
	tclsh tests/measure_test.tcl
	sh tests/run_pulse_map.sh

# Everything CI runs: own tests, the whole sign-off of both configurations, then the open items
test: unit check_generated layout
	$(SIGNOFF) run $(LINE_CONFIG); line_status=$$?; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	[ $$line_status -eq 0 ] && exit $$status; exit $$line_status

signoff:
	$(SIGNOFF) run $(CONFIG)

# Draw the delay line array, write its comparison netlist and a picture of it
.PHONY: layout
layout:
	mkdir -p build/layout
	python3 scripts/gen_delay_line.py --no-wire-loads build/layout/delay_line.sp
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/draw_delay_line.py \
		-rd output=build/layout/delay_line.gds -rd picture=doc/delay_line_layout.png

clean:
	rm -rf build
