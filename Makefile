# Sawrex receiver slice

CORNER ?= tt
PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sawrex.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all check lane demux channel channel-check stimulus-check stress stress-check tests signoff clean

all: check

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# PRBS7 through the channel into the transistor receiver
lane: $(VENV)/ready
	signoff sim $(CONFIG) lane --corner $(CORNER)

# CMOS 1:8 demux bench
demux: $(VENV)/ready
	signoff sim $(CONFIG) demux --corner $(CORNER)

# channel netlist, its checks and its plot
channel: $(VENV)/ready
	$(PYTHON) channel/make_channel.py

# own tests of the benches' measurement code and the channel
tests: $(VENV)/ready
	$(PYTHON) -m pytest -v tests

# the committed channel netlist must be what its generator writes, number by number
channel-check: $(VENV)/ready
	$(PYTHON) channel/make_channel.py --check

# device stress probes of the bench decks
stress: $(VENV)/ready
	$(PYTHON) benches/stress.py

stress-check: $(VENV)/ready
	$(PYTHON) benches/stress.py --check

# the phase bench's sources must be what their generator writes
stimulus-check: $(VENV)/ready
	$(PYTHON) benches/phase_stimulus.py --check

check: tests channel-check stimulus-check stress-check

# whole sign-off, every configuration
signoff: $(VENV)/ready
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
