PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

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
