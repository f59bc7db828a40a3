CONFIG := signoff/cupit.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/cupit_cal.sv rtl/cupit_cal_cosim.sv
VVP := build/rtl/cupit_cal.vvp
BENCHES := impulse codes system detector offset

.PHONY: all sim test rtl packages detector-budget $(BENCHES)

all: sim

rtl: $(VVP)

packages:
	$(PYTHON) -m pip install -q -r requirements.txt

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cupit_cal_cosim $(RTL)

# MAIN JOB
# The whole circuit at typical, with the logic in the loop
sim: packages $(VVP)
	signoff sim $(CONFIG) system --corner tt --samples 0
	$(PYTHON) doc/plot_impulse.py build/signoff/cupit.sim.system/spec/system/tt/system.txt doc/impulse_tt.png

# BENCHES AT ONE CORNER
$(BENCHES): packages $(VVP)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# DETECTOR BUDGET
# Trip-point shift for a 1 mV threshold step of each device group, at tt and ss_hot
detector-budget: packages $(VVP)
	signoff sim benches/detector_budget.toml detector_budget --corner tt --samples 0 --out build/budget_tt
	signoff sim benches/detector_budget.toml detector_budget --corner ss_hot --samples 0 --out build/budget_ss_hot
	signoff sim benches/detector_budget.toml hold_noise --corner tt --samples 0 --out build/noise_tt
	signoff sim benches/detector_budget.toml hold_noise --corner ss_hot --samples 0 --out build/noise_ss_hot

# TESTS AND SIGN-OFF
test: packages $(VVP)
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done
