# Sawrex receiver slice

CORNER ?= tt
PYTHON_BASE ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sawrex.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all check lane demux ibis eye jtol ami models channel channel-check datasheet stimulus-check stress stress-check tests signoff clean lint logic crossed supplies flow netlist

all: check

# Python environment
$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# PRBS7 through the channel into the transistor receiver; PATTERN=prbs31 for a hand run
PATTERN ?= prbs7
# Check the corner and pattern first, because signoff clears the lane's last run before it
# reads the corner.
lane: $(VENV)/ready
	LANE_PATTERN=$(PATTERN) $(PYTHON) -m benches.lane check --corner $(CORNER)
	LANE_PATTERN=$(PATTERN) signoff sim $(CONFIG) lane --corner $(CORNER)

# CMOS 1:8 demux bench
# Check the corner first, because signoff empties the bench's last run before it reads it.
demux: $(VENV)/ready
	$(PYTHON) corners/known.py $(CONFIG) $(CORNER)
	signoff sim $(CONFIG) demux --corner $(CORNER)

# receiver pin figures for the IBIS model at CORNER: C_comp, termination and clamp currents
ibis: $(VENV)/ready
	signoff sim $(CONFIG) ibis --corner $(CORNER)

# draw the sampler bank front into build/gds/samp_bank_front.gds, and for layout also sign it
# off, extract it, run the lane at CORNER on it and write doc/layout.png
.PHONY: gds extracted layout
BANK_CONFIG := signoff/bank.toml
DRAW := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/samp_bank_front.py

gds:
	$(DRAW)

# Magic's extraction, then one line with m for each set of parallel sg13_lv devices
# The extraction runs from a configuration of its own, because signoff/bank.toml names the
# merged netlist and refuses to run before it exists.
EXTRACT_CONFIG := layout/extract.toml
extracted: gds $(VENV)/ready
	signoff extract $(EXTRACT_CONFIG) samp_bank_front
	$(PYTHON) layout/merge_devices.py build/extracted/samp_bank_front.spice build/extracted/samp_bank_front.merged.spice

layout: extracted
	signoff run $(BANK_CONFIG)
	signoff sim $(CONFIG) lane --corner $(CORNER)
	$(DRAW) -rd png=1

# each block's shortest bench at the crossed corners, outside check and CI
CROSSED_CONFIG := corners/crossed.toml
CROSSED_BENCHES ?= ctle rl sampler phase demux
CROSSED_CORNERS ?= ss_cold_high ff_hot_low ss_fast_rc ff_slow_rc skew_vcc_high skew_vcc_low ff_cold_vcc_low ff_hot_vcc_high
CROSSED_LOGS := build/crossed

# Keep the printout and the logs of every run, because signoff clears a bench's folder on
# each run. signoff sim also exits non-zero when a row is missed, so a run counts as run
# only when it ends its report and every row it prints was measured, met or missed.
# Anything else stops the target.
crossed: $(VENV)/ready
	@mkdir -p $(CROSSED_LOGS)
	@missed=0; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    log=$(CROSSED_LOGS)/$$bench.$$corner.log; \
	    echo "signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner > $$log"; \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner > $$log 2>&1; \
	    status=$$?; \
	    mkdir -p $(CROSSED_LOGS)/$$bench.$$corner; \
	    cp build/signoff/crossed.sim.$$bench/spec/$$bench/$$corner/*.log $(CROSSED_LOGS)/$$bench.$$corner/ 2>/dev/null; \
	    grep "^row " $$log; \
	    rows=$$(grep -c "^row " $$log); \
	    measured=$$(grep -cE "^row [^,]+, (met|missed) on " $$log); \
	    if [ $$status -ne 0 ] && { [ $$rows -eq 0 ] || [ $$rows -ne $$measured ] || ! grep -q "^Not a sign-off" $$log; }; then \
	      tail -n 20 $$log; \
	      echo "make crossed: $$bench at $$corner failed to run (status $$status), see $$log" >&2; \
	      exit 1; \
	    fi; \
	    missed=$$((missed + $$(grep -cE "^row [^,]+, missed on " $$log))); \
	  done; \
	done; \
	echo "make crossed: every run ran, $$missed rows missed"; \
	echo "make crossed: printouts in $(CROSSED_LOGS)/BENCH.CORNER.log, each run's own logs in $(CROSSED_LOGS)/BENCH.CORNER/"

# demux bench with VCC and VDD 5% apart in opposite directions
SUPPLIES_CONFIG := signoff/supplies.toml
supplies: $(VENV)/ready
	signoff run $(SUPPLIES_CONFIG)

# statistical eye and bathtub of the model at a corner, and doc/bathtub.png
MODEL ?=
eye: $(VENV)/ready
	@if [ "$(MODEL)" != "stat" ]; then \
	  echo "make eye: MODEL must be stat (the statistical model), not '$(MODEL)'" >&2; exit 2; fi
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) -m model.bench --plot build/signoff/sawrex.sim.model/spec/model/$(CORNER)

# jitter tolerance on the model with the RTL's loops closed, slow corner; doc/jtol.png and doc/training.png
jtol: $(VENV)/ready
	signoff sim $(CONFIG) jtol --corner ss
	$(PYTHON) -m benches.jtol --plot build/signoff/sawrex.sim.jtol/spec/jtol/ss

# IBIS-AMI model in pyibis-ami against the transistor front-end eye at CORNER (tt, ss or ff)
ami: $(VENV)/ready
	signoff sim $(CONFIG) ami --corner $(CORNER)

# ibis/sawrex.ibs and ami/sawrex_rx.ami from the ami bench's corner figures at tt, ss and ff
# signoff empties the bench's folder on every run, so each corner's models.json is kept
# under build/models. The bench exits non-zero while the committed files are stale, so a
# run counts when it wrote models.json.
MODELS_DIR := build/models
MODELS_RUN := build/signoff/sawrex.sim.ami/spec/ami
models: $(VENV)/ready
	@mkdir -p $(MODELS_DIR)
	@for corner in tt ss ff; do \
	  rm -f $(MODELS_DIR)/$$corner.json; \
	  echo "signoff sim $(CONFIG) ami --corner $$corner > $(MODELS_DIR)/$$corner.log"; \
	  signoff sim $(CONFIG) ami --corner $$corner > $(MODELS_DIR)/$$corner.log 2>&1; \
	  if [ ! -f $(MODELS_RUN)/$$corner/models.json ]; then \
	    tail -n 20 $(MODELS_DIR)/$$corner.log; \
	    echo "make models: the ami bench wrote no models.json at $$corner, see $(MODELS_DIR)/$$corner.log" >&2; \
	    exit 1; \
	  fi; \
	  cp $(MODELS_RUN)/$$corner/models.json $(MODELS_DIR)/$$corner.json; \
	done
	$(PYTHON) ibis/write_ibis.py $(MODELS_DIR)/tt.json $(MODELS_DIR)/ss.json $(MODELS_DIR)/ff.json
	$(PYTHON) ami/write_ami.py write $(MODELS_DIR)/tt.json $(MODELS_DIR)/ss.json $(MODELS_DIR)/ff.json

# channel netlist, its checks and its plot, then the channel's COM from pychopmarg
channel: $(VENV)/ready
	$(PYTHON) channel/make_channel.py
	$(PYTHON) -m channel.com

# doc/datasheet.md from the last sign-off runs in build/signoff, the channel's COM and doc/eyes.png
datasheet: $(VENV)/ready
	$(PYTHON) doc/datasheet.py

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

# RTL lint in Icarus and in Yosys (slang), which also fails on any latch
RTL := rtl/widen.sv rtl/cdr_filter.sv rtl/offset_cal.sv rtl/prbs.sv rtl/sequencer.sv \
       rtl/regs.sv rtl/sawrex_logic.sv
LINT_DIR := build/lint
LINT_SCRIPT := read_slang $(RTL); hierarchy -check -top sawrex_logic; synth -top sawrex_logic; \
  check -assert; select -assert-none t:$$_DLATCH* t:$$dlatch*

lint:
	mkdir -p $(LINT_DIR)
	iverilog -g2012 -Wall -o $(LINT_DIR)/sawrex_logic.vvp $(RTL) 2> $(LINT_DIR)/iverilog.log; \
	  status=$$?; cat $(LINT_DIR)/iverilog.log; \
	  test $$status -eq 0 && test ! -s $(LINT_DIR)/iverilog.log
	yosys -q -l $(LINT_DIR)/yosys.log -p '$(LINT_SCRIPT)'
	! grep -i "warning:" $(LINT_DIR)/yosys.log | grep -v "ABC: Warning: The network is combinational"

# self-checking RTL bench with its loops closed around the model, and the reset test
logic: $(VENV)/ready
	signoff sim $(CONFIG) logic

# the logic through the stock OpenROAD flow to detailed routing, timed at slow and fast
FLOW_CONFIG := flow/flow.toml
flow: $(VENV)/ready
	signoff sim $(FLOW_CONFIG) flow

# the logic bench on the synthesised netlist with the kit's cell models, outside CI
netlist: $(VENV)/ready
	$(PYTHON) -m flow.netlist

check: tests channel-check stimulus-check stress-check lint

# whole sign-off, every configuration
signoff: $(VENV)/ready extracted
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
