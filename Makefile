PYTHON_BASE ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: setup test lane signoff channel-plot clean

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Typical lane: figures on the terminal, eye plot in doc/plots
lane: setup
	signoff sim signoff/lane.toml lane --corner tt
	cp build/signoff/lane.sim.lane/spec/lane/tt/eye.png doc/plots/eye_tt.png

test: setup
	$(PY) -m pytest -q

signoff: setup
	signoff run signoff/lane.toml

channel-plot: setup
	$(PY) channel/plot_loss.py

clean:
	rm -rf build
