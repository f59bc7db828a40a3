CONFIG := signoff/cupit.toml
CORNER ?= tt
PYTHON ?= python3

RTL := rtl/cupit_cal.sv rtl/cupit_cal_cosim.sv
VVP := build/rtl/cupit_cal.vvp
BENCHES := impulse codes system detector offset model
SWEEPS := sweep-supply sweep-duty sweep-gap sweep-iref sweep-startup sweep-detector-supply sweep-short-high sweep-short-low
DRAWN := cupit_switch cupit_ladder_caps cupit_dac
GDS := $(DRAWN:%=build/gds/%.gds)
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all sim test rtl logic logic-slips flow packages layout pictures detector-budget jitter datasheet-plots $(BENCHES) mismatch-corners crossed-corners sweeps $(SWEEPS) sweep-close sweep-references sweep-shape yield

all: sim

rtl: $(VVP)

packages:
	$(PYTHON) -m pip install -q -r requirements.txt

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s cupit_cal_cosim $(RTL)

# LOGIC
# The bench and the reset test in Icarus, and the stock OpenROAD flow on sky130hd. The bench
# takes the model from rtl/cupit_model.sv unless MODEL names another file.
logic:
	bash benches/logic/run.sh $(MODEL)

# Each deliberate slip in tests/cases/slip_*.patch on a copy of the logic, against the bench
logic-slips:
	bash benches/logic/slips.sh $(wildcard tests/cases/slip_*.patch)

flow:
	bash flow/run.sh

# LAYOUT
# Each block is drawn by its own script on the kit's device generators
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	$(PYTHON_KLAYOUT) layout/$*.py

pictures: $(GDS)
	for cell in $(DRAWN); do $(PYTHON_KLAYOUT) layout/plot.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; done

# MAIN JOB
# The whole circuit at typical, with the logic in the loop. signoff sim exits non-zero on a missed row as
# well as on a failed run, so the plot and the table go on past it; they fail where the run left no data
# or no figure, and every missed row is named.
SIM_RUN := build/signoff/cupit.sim.system
sim: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner tt --samples 0 --out $(SIM_RUN)
	$(PYTHON) doc/plot_impulse.py $(SIM_RUN)/spec/system/tt/system.txt doc/impulse_tt.png
	$(PYTHON) tools/sim_report.py $(SIM_RUN)

# BENCHES AT ONE CORNER
$(BENCHES): packages $(VVP) $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# DETECTOR BUDGET
# Trip-point shift for a 1 mV threshold step of each device group, at tt and ss_hot
detector-budget: packages $(VVP) $(GDS)
	signoff sim benches/detector_budget.toml detector_budget --corner tt --samples 0 --out build/budget_tt
	signoff sim benches/detector_budget.toml detector_budget --corner ss_hot --samples 0 --out build/budget_ss_hot
	signoff sim benches/detector_budget.toml hold_noise --corner tt --samples 0 --out build/noise_tt
	signoff sim benches/detector_budget.toml hold_noise --corner ss_hot --samples 0 --out build/noise_ss_hot

# JITTER ESTIMATE
# .noise at the switch's gate with the edge chain held at the switch's threshold, at tt and ss_hot
jitter: packages $(GDS)
	signoff sim benches/jitter.toml jitter_noise --corner tt --samples 0 --out build/jitter_tt
	signoff sim benches/jitter.toml jitter_noise --corner ss_hot --samples 0 --out build/jitter_ss_hot

# DATASHEET PLOTS
# From the data files of a signoff run at the five corners (system and codes benches)
RUNS ?= build/signoff/cupit
datasheet-plots: packages
	$(PYTHON) doc/plot_datasheet.py $(RUNS) doc

# TESTS AND SIGN-OFF
test: packages $(VVP) $(GDS)
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config || exit 1; \
	done

# RECORDED RUNS
# Longer than CI allows, with the drawn blocks from their extraction. A failing run is kept and shown in
# its table, so make goes on past it.
mismatch-corners: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner ss_hot,ff_cold --samples 8 -j 8 --out build/mismatch_corners
	-signoff sim $(CONFIG) detector --corner ss_cold,ff_hot,ff_cold --samples 30 -j 8 --out build/mismatch_detector
	cat build/mismatch_corners/spec/table.md build/mismatch_detector/spec/table.md

# Each block's short bench once at the crossings in benches/crossed/corners.toml, beside the locked corners
CROSSED := ss_cold_1v9,ff_hot_1v7,ss_cold_rc_low,ss_hot_rc_low,ff_hot_rc_high,ff_cold_rc_high,sf_hot,sf_cold,fs_hot,fs_cold
CROSSED_RUNS := cupit:impulse cupit:codes cupit:detector cupit:offset cupit_switch:switch cupit_dac:dac cupit_ladder_caps:caps

crossed-corners: packages $(VVP) $(GDS)
	for run in $(CROSSED_RUNS); do \
		config=$${run%%:*}; bench=$${run##*:}; \
		signoff sim benches/crossed/$$config.toml $$bench --corner $(CROSSED) --samples 0 -j 8 --out build/crossed_$$bench; \
	done
	-signoff sim benches/crossed/cupit.toml system --corner fs_hot,sf_cold --samples 0 -j 2 --out build/crossed_system
	for run in $(CROSSED_RUNS); do cat build/crossed_$${run##*:}/spec/table.md; done
	cat build/crossed_system/spec/table.md

sweeps: $(SWEEPS)
	for sweep in $(SWEEPS); do echo "== $$sweep"; cat build/$$sweep/spec/table.md; done

sweep-supply: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner tt,ff_hot,ss_hot --at vdd=1.7,1.8,1.9 --samples 0 -j 8 --out build/$@

# 20 % duty: high for 4 ns of the 20 ns period
sweep-duty: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner tt --at thigh=3.9n --samples 0 --out build/$@

# 5 us without a trigger after R2 of bit 1, the twentieth rising edge
# The shortest high and low phases that the port table allows, 3 ns and 7 ns at VDD/2 with 100 ps edges
sweep-short-high: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner ss_hot,ss_cold --at thigh=2.9n --samples 0 -j 2 --out build/$@
	-signoff sim $(CONFIG) detector --corner ss_hot,ss_cold --at thigh=2.9n --samples 0 -j 2 --out build/$@_detector
	cat build/$@_detector/spec/table.md

sweep-short-low: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner ss_hot,ss_cold --at thigh=12.9n --samples 0 -j 2 --out build/$@
	-signoff sim $(CONFIG) detector --corner ss_hot,ss_cold --at thigh=12.9n --samples 0 -j 2 --out build/$@_detector
	cat build/$@_detector/spec/table.md

# The detector bench at both ends of the supply at the four outer corners
sweep-detector-supply: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) detector --corner ss_cold,ss_hot,ff_cold,ff_hot --at vdd=1.7,1.9 --samples 0 -j 8 --out build/$@

sweep-gap: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner ff_hot --at gap_edge=20 --at gap_length=5u --samples 0 --out build/$@

sweep-iref: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner tt --at iref=100u,150u --samples 0 -j 2 --out build/$@

# VCM and VTGT rise from 0 V over 100 ns and RST_N is released 2 us later, the wait that the
# detector's 93 kohm gate resistors need at ss_hot
sweep-startup: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) system --corner ss_hot --at ref_ramp=100n --at rst_release=2.012u --samples 0 --out build/$@

# The impulse's shape through the port's load: narrower with no pad and 60 ohm, wider with a 430 fF pad. The
# detector bench gives the trip point and the impulse bench the width at the same settings.
SHAPES := nominal:pad=150f,load=50 narrow:pad=0,load=60 wide:pad=430f,load=50
sweep-shape: packages $(VVP) $(GDS)
	for shape in $(SHAPES); do \
		name=$${shape%%:*}; settings=$${shape#*:}; pad=$${settings%%,*}; load=$${settings#*,}; \
		signoff sim $(CONFIG) detector impulse --corner tt,ss_hot --at $$pad --at $$load --samples 0 -j 4 \
			--out build/$@_$$name || echo "$$name: rows missed"; \
	done
	$(PYTHON) tools/shape_sweep.py $(foreach shape,$(SHAPES),$(word 1,$(subst :, ,$(shape)))=build/$@_$(word 1,$(subst :, ,$(shape)))/spec) | tee build/$@.md

# The references and the supply: the detector's trip point at tt with VTGT - VCM 1 mV off and IREF 5 % off,
# and the impulse bench's peak at code 16 with VDD 10 mV off, since the calibrated code is held after DONE
TARGET_MV := $(shell sed -n 's/^\.param vcm_level=[0-9.]* target_mv=\([0-9.]*\).*/\1/p' benches/conditions.inc)
TARGET_LOW := $(shell python3 -c 'print(f"{$(TARGET_MV) - 1:g}")')
TARGET_HIGH := $(shell python3 -c 'print(f"{$(TARGET_MV) + 1:g}")')
sweep-references: packages $(VVP) $(GDS)
	-signoff sim $(CONFIG) detector --corner tt --at target_mv=$(TARGET_LOW),$(TARGET_HIGH) --samples 0 -j 2 --out build/$@_target
	-signoff sim $(CONFIG) detector --corner tt --at iref=118.75u,131.25u --samples 0 -j 2 --out build/$@_iref
	-signoff sim $(CONFIG) impulse --corner tt --at vdd=1.79,1.81 --samples 0 -j 2 --out build/$@_supply
	$(PYTHON) tools/sensitivities.py --target-run build/$@_target/spec --iref-run build/$@_iref/spec \
		--supply-run build/$@_supply/spec --target $(TARGET_MV) | tee build/$@.md

# Held level against WIN's close at tt and ss_hot, for the kept hold and each losing hold under
# benches/close/. The close moves with the channel length of WIN's two delay stages (0.25 um drawn),
# set in a copy of the tree, and the slopes are taken against the shift that the bench reads.
CLOSE_LOSERS := $(basename $(notdir $(wildcard benches/close/*.patch)))
CLOSE_LENGTHS := early=0.22 late=0.28
CLOSE_JOBS ?= 2

sweep-close: packages $(VVP) $(GDS)
	rm -rf build/$@ $(CLOSE_LOSERS:%=build/close_%) build/close_kept
	-signoff sim $(CONFIG) detector --corner tt,ss_hot --samples 0 -j $(CLOSE_JOBS) --out build/$@/kept_nominal
	for candidate in kept $(CLOSE_LOSERS); do \
		for close in nominal=0.25 $(CLOSE_LENGTHS); do \
			name=$${close%%=*}; length=$${close##*=}; tree=build/close_$$candidate; \
			if [ $$candidate = kept ] && [ $$name = nominal ]; then continue; fi; \
			rm -rf $$tree && mkdir -p $$tree/build && cp -r signoff spice benches $$tree && cp -r build/gds $$tree/build || exit 1; \
			if [ $$candidate != kept ]; then (cd $$tree && patch -p1 -s < ../../benches/close/$$candidate.patch) || exit 1; fi; \
			sed -i -E '/^Xdly[12][np] /s/ l=0\.25 / l='$$length' /' $$tree/spice/cupit_edge.spice; \
			(cd $$tree && signoff sim signoff/cupit.toml detector --corner tt,ss_hot --samples 0 -j $(CLOSE_JOBS) \
				--out ../$@/$${candidate}_$$name) || echo "$$candidate, $$name close: rows missed"; \
		done; \
	done
	$(PYTHON) measure/close_sweep.py build/$@ kept $(CLOSE_LOSERS) > build/$@/table.md
	cat build/$@/table.md

# CALIBRATION YIELD
# The model with the calibration logic over 10,000 offset draws and a noise draw at every decision, with each
# corner's parameters from the model bench at that corner and its sigmas from measure/yield_sigmas.toml. A corner
# whose bench misses a row still leaves its parameters, so make goes on.
YIELD_CORNERS := tt ss_cold ff_hot ss_hot ff_cold
MODEL_SOURCES := measure/model.py benches/model_dac.sp benches/model_ladder.sp benches/model_codes.sv \
	benches/model_yield.sv benches/codes.sp benches/detector.sp benches/offset.sp benches/conditions.inc \
	rtl/cupit_model.sv rtl/cupit_cal.sv $(wildcard spice/*.spice)
model_parameters = build/model_$(1)/spec/model/$(1)/model_parameters.svh

define model_run
$(call model_parameters,$(1)): $(MODEL_SOURCES) $(GDS) | packages
	rm -f $$@
	-signoff sim $(CONFIG) model --corner $(1) --samples 0 --out build/model_$(1)
endef
$(foreach corner,$(YIELD_CORNERS),$(eval $(call model_run,$(corner))))

yield: $(foreach corner,$(YIELD_CORNERS),$(call model_parameters,$(corner))) rtl/cupit_cal.sv benches/model_yield.sv \
		measure/yield_sigmas.toml
	$(PYTHON) measure/model_yield.py --draws 10000 --seed 1 --sigmas measure/yield_sigmas.toml --out build/yield.txt \
		$(foreach corner,$(YIELD_CORNERS),$(corner)=$(dir $(call model_parameters,$(corner))))
