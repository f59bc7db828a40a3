CONFIG := signoff/cupit.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/cupit_cal.sv rtl/cupit_cal_cosim.sv
VVP := build/rtl/cupit_cal.vvp
BENCHES := impulse codes system detector offset
DRAWN := cupit_switch cupit_ladder_caps cupit_dac
GDS := $(DRAWN:%=build/gds/%.gds)
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all sim test rtl packages layout pictures $(BENCHES)

all: sim

rtl: $(VVP)

packages:
	$(PYTHON) -m pip install -q -r requirements.txt

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cupit_cal_cosim $(RTL)

# LAYOUT
# Each block is drawn by its own script on the kit's device generators
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_KLAYOUT) layout/$*.py

pictures: $(GDS)
	for cell in $(DRAWN); do $(PYTHON_KLAYOUT) layout/plot.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

# MAIN JOB
# The whole circuit at typical, with the logic in the loop
sim: packages $(VVP) $(GDS)
	signoff sim $(CONFIG) system --corner tt --samples 0
	$(PYTHON) doc/plot_impulse.py build/signoff/cupit.sim.system/spec/system/tt/system.txt doc/impulse_tt.png

# BENCHES AT ONE CORNER
$(BENCHES): packages $(VVP) $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# TESTS AND SIGN-OFF
test: packages $(VVP) $(GDS)
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done
