PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl
# Idle OpenBLAS threads spin between calls, which made the tests cost five times their CPU time
export OPENBLAS_NUM_THREADS ?= 1

CORNER ?= tt
BLOCK_BENCHES := $(wildcard benches/blocks/*_tb.sp)

.PHONY: setup test lane logic signoff channel channel-plot blocks rtl-check clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Typical lane: figures on the terminal, eye, model eye and training plots in doc/plots
LANE_RUN := build/signoff/lane.sim.lane/spec/lane/tt

lane: setup
	signoff sim signoff/lane.toml lane --corner tt
	cp $(LANE_RUN)/eye.png doc/plots/eye_tt.png
	cp $(LANE_RUN)/eye_model.png doc/plots/eye_model_tt.png
	cp $(LANE_RUN)/training.png doc/plots/training_tt.png

# Controller cases on the model and the reset test in Icarus
logic: setup
	$(PY) benches/logic.py

test: setup
	$(PY) -m pytest -q

signoff: setup
	signoff run signoff/lane.toml

# Block benches at one corner, each in build/run/<bench>.<corner>
blocks:
	@for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); \
	  echo "== $$name $(CORNER)"; \
	  benches/ngrun $(CORNER) $$deck build/run/$$name.$(CORNER) || exit 1; \
	done

# Controller synthesis with the latch check, then an Icarus compile
RTL := $(wildcard rtl/*.sv)

rtl-check:
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -s rtl/synth_check.ys
	! grep -qi 'latch inferred' build/rtl/synth.log
	iverilog -g2012 -Wall -o build/rtl/lane_ctrl.vvp $(RTL)

# Ladder fit, writes channel/channel.sp
channel: setup
	$(PY) channel/fit.py

channel-plot: setup
	$(PY) channel/plot_loss.py

clean:
	rm -rf build

# Model bathtub of random data and PRBS7 at ss beside the transistor lane's eye width, from one lane
# run folder holding params.json and bathtub.json
BATHTUB_RUN ?= build/signoff/lane/spec/lane/ss

.PHONY: bathtub
bathtub: setup
	$(PY) model/bathtub_plot.py --output doc/plots/bathtub.png $(if $(BATHTUB_NAME),--run "$(BATHTUB_NAME)") $(BATHTUB_RUN)

# Random-data and PRBS eyes (estimates) of the model's pulses of lane runs, every ratio, into doc/results.
# Each run's pad pattern is fitted again at every ratio from its own netlist, bias and codes, two runs
# at a time.
RANDOM_EYE_RUNS ?= build/signoff/lane/spec/lane/tt build/signoff/lane/spec/lane/ss build/signoff/lane/spec/lane/ff

.PHONY: random-eye
random-eye: setup
	printf '%s\n' $(RANDOM_EYE_RUNS) | xargs -P 2 -I RUN $(PY) -m lanedriver.patterndeck RUN
	$(PY) -m model.stateye $(RANDOM_EYE_RUNS) --fits --out doc/results/random_data_eye.txt $(if $(RANDOM_EYE_NAME),--run "$(RANDOM_EYE_NAME)")

# The transistor lane at one emphasis ratio at tt, ss and ff, two runs at a time, into doc/results
RATIO ?= 3
RATIO_RUN := build/lane-ratio-$(RATIO)

.PHONY: lane-ratio
lane-ratio: setup
	signoff sim signoff/lane.toml lane --corner tt,ss,ff --at wirescale=1 --at ratio=$(RATIO) -j 2 --out $(RATIO_RUN) | tee $(RATIO_RUN).log
	$(PY) -m lanedriver.laneratio $(RATIO_RUN) --ratio $(RATIO) --out doc/results/lane_ratio_$(RATIO).txt \
	  --run "'signoff sim signoff/lane.toml lane --corner tt,ss,ff --at wirescale=1 --at ratio=$(RATIO)' on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes in the working tree')"

# Every block bench at tt, ss, ff and the four crossed corners, two runs at a time, into doc/results
.PHONY: crossed
crossed: setup
	$(PY) -m lanedriver.crossed --out doc/results/crossed_corners.txt

# Every lane, blocks, calibration, word-port and pair clock row at wire loads x1 and x2, tt, ss and ff,
# from one run (about an hour on 8 cores)
WIRE_RUN := build/wire-loads

.PHONY: wire-loads
wire-loads: setup
	signoff sim signoff/lane.toml lane blocks calibration d_port pair_clock --corner tt,ss,ff --at wirescale=1,2 $(if $(JOBS),-j $(JOBS)) --out $(WIRE_RUN) | tee $(WIRE_RUN).log
	$(PY) -m lanedriver.wireloads $(WIRE_RUN)/spec/values.csv --out doc/results/wire_loads.txt \
	  --run "'signoff sim signoff/lane.toml lane blocks calibration d_port pair_clock --corner tt,ss,ff --at wirescale=1,2' on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes in the working tree')"

# Pad duty cycle at the offset DAC's end codes, tt, ss and ff at both wire loads, two runs at a time
.PHONY: offset-duty
offset-duty: setup
	$(PY) -m lanedriver.duty --out doc/results/offset_dac_duty.txt --folder build/offset-duty

# Rate change sweep of the clock path at tt, ss and ff, two runs at a time, into doc/results
.PHONY: rate-sweep
rate-sweep: setup
	$(PY) -m lanedriver.ratesweep --jobs 2 --folder build/rate-sweep --out doc/results/rate_change_sweep.txt

# Divider reset release swept over one ckf period at tt, ss and ff, two ngspice runs at a time
.PHONY: reset-sweep
reset-sweep: setup
	$(PY) -m lanedriver.clocksweep --run build/reset-sweep --out doc/results/divider_reset_sweep.txt

# Final-stage setup and hold margins at every corner, crossing and doubled wire load, both speeds,
# two ngspice runs at a time
.PHONY: final-timing
final-timing: setup
	$(PY) -m lanedriver.timing all build/final-timing/cases doc/results/final_stage_timing.txt

# Controller through the stock flow on ASAP7, figures on the terminal, routed layout in doc/plots
.PHONY: flow
flow: setup
	$(PY) benches/flow.py --out build/flow
	cp build/flow/layout.png doc/plots/layout.png

# The lane pair at ss, ff, two crossings, doubled wire loads at ss and lane 0 waking at ss, two runs
# at a time, into doc/results
.PHONY: pair
pair: setup
	$(PY) -m lanedriver.pairrecord --folder build/pair --out doc/results/pair.txt

# pair_ctrl through the stock flow on ASAP7 into build/pair-flow (about 11 minutes on the flow's 4
# threads), its cells, area, slack and route violations into doc/results
PAIR_FLOW := build/pair-flow

.PHONY: pair-flow
pair-flow: setup
	rm -rf $(PAIR_FLOW)
	flow/run.sh $(PAIR_FLOW) flow/pair_config.mk
	$(PY) flow/pair_results.py $(PAIR_FLOW) --out doc/results/pair_ctrl_flow.txt \
	  --run "'make pair-flow' on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl flow || echo ' with changes to rtl or flow in the working tree')"

# Final-stage bit errors against ckf's swing a side, 300 down to 150 mV, at ss and at ss with passives
# 0.85, two ngspice runs at a time, into doc/results
.PHONY: ckf-swing
ckf-swing: setup
	$(PY) -m lanedriver.ckfsweep --folder build/ckf-swing --out doc/results/ckf_swing_sweep.txt
