# Atril LDO: benches, sign-off and the sizing scripts

SIGNOFF ?= signoff
CONFIG := signoff/atril.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := psr ffoff noise reg step iq function loop tbuf startup powerup release trim
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_BASE ?= python3

.PHONY: all typical test gds treg pytest signoff pending gmid figures review crossings ripple noise-parts datasheet clean

# TYPICAL CORNER
all: typical

typical: treg
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt | grep -E "^(row|$$bench )" || exit 1; \
	done

# PYTHON ENVIRONMENT
$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# FULL CHECK
test: gds treg gmid pytest signoff pending

# LAYOUT, ONE FILE A BLOCK
BLOCKS := atril_ea atril_ff atril_bias atril_pass atril_tbuf

gds: $(VENV)/.installed
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py build/gds || exit 1; done

# TEST REGISTER, CO-SIMULATED IN THE FUNCTION BENCH
treg: build/treg/atril_treg.vvp

build/treg/atril_treg.vvp: rtl/atril_treg.sv
	@mkdir -p build/treg
	iverilog -g2012 -o $@ $<

# The pass device in ip/atril_pass.spice must carry the width, length and finger count that the
# sweeps choose. Its junction areas are those of the drawn cell, not the sweep's estimate.
gmid: $(VENV)/.installed
	@mkdir -p build/gmid
	@$(PYTHON) scripts/gmid.py --jobs 2 --tables build/gmid > build/gmid/report.txt; \
	  status=$$?; cat build/gmid/report.txt; exit $$status
	@size=$$(sed -n 's/^  \(w=[0-9.]* l=[0-9.]* nf=[0-9]*\) .*$$/\1/p' build/gmid/report.txt); \
	  test -n "$$size" || { echo "gmid: no chosen size in the report"; exit 1; }; \
	  grep -q "^xpass out gate vin vin sky130_fd_pr__pfet_01v8 $$size " ip/atril_pass.spice || \
	  { echo "gmid: ip/atril_pass.spice does not carry the chosen size ($$size)"; exit 1; }; \
	  echo "gmid: ip/atril_pass.spice carries the chosen size"

figures: $(VENV)/.installed gds
	$(PYTHON) scripts/gmid.py --jobs 2 --tables build/gmid --figure doc/figures/gmid.png
	$(PYTHON) scripts/core_figure.py --gds build/gds --out doc/figures/core.png

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when all are done.
# The whole regulator's function runs take about 26 minutes each and the block configurations fit
# in beside them.
signoff:
	@mkdir -p build; pids=""; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	  for config in $(CONFIGS); do cat build/signoff.$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# DESIGN REVIEW AND CROSSINGS, OUTSIDE CI
# The review benches read devices by name, so they run on the schematic in their own configuration.
review:
	bash scripts/review.sh build/review

# Shortest bench of each block at the crossings of process, temperature, supply and passives,
# on the five extracted blocks. M1's headroom is a device figure and stays in the review run.
# The verdict and every figure are kept in build/crossings.txt, and the crossings note records them.
crossings: gds
	@mkdir -p build
	$(SIGNOFF) run crossings/atril_crossings.toml -v > build/crossings.txt; \
	  status=$$?; cat build/crossings.txt; exit $$status

# In the loops below, signoff sim exits 1 for any row missed at a corner that the row does not name,
# so a run counts as done when its bench line carries figures; a failed run prints none.

# Ten milliseconds of buck ripple and a load step through the model at each corner, from a fresh
# model run at 1.8 V; the figures are recorded in the datasheet.
ripple: $(VENV)/.installed gds
	@rm -rf build/ripple
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --at vdd=1.8 --out build/ripple/$$corner \
	    | grep -E "^model [^:]*: [a-z0-9_]+=" || exit 1; \
	done
	@$(PYTHON) model/ripple.py build/ripple --figure doc/figures/ripple.png > build/ripple/summary.txt; \
	  status=$$?; cat build/ripple/summary.txt; exit $$status

# Curves of the datasheet from the extracted regulator at each corner; RUN names the run on every
# figure. The corners run side by side, since each takes one function run of about 26 minutes.
RUN ?= commit $(shell git rev-parse --short HEAD)
datasheet: $(VENV)/.installed gds treg
	@rm -rf build/datasheet build/datasheet.*.log
	@pids=""; for corner in tt ss_cold ff_hot; do \
	  ( $(SIGNOFF) sim $(CONFIG) ffoff --corner $$corner --samples 0 --at vdd=1.75 --at esr=0.01 \
	      --out build/datasheet/ffoff/$$corner | grep -E "^ffoff [^:]*: [a-z0-9_]+=" && \
	    $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --out build/datasheet/noise/$$corner \
	      | grep -E "^noise [^:]*: [a-z0-9_]+=" && \
	    $(SIGNOFF) sim $(CONFIG) step --corner $$corner --at esr=0.01 --out build/datasheet/step/$$corner \
	      | grep -E "^step [^:]*: [a-z0-9_]+=" && \
	    $(SIGNOFF) sim $(CONFIG) function --corner $$corner --out build/datasheet/function/$$corner \
	      | grep -E "^function [^:]*: [a-z0-9_]+=" ) > build/datasheet.$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	  cat build/datasheet.*.log; exit $$status
	$(PYTHON) scripts/datasheet_figures.py build/datasheet doc/figures --run "$(RUN)"

# Output noise at 10 mA by contributor, on the schematic (extraction renames the devices)
noise-parts:
	@rm -rf build/noiseparts
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --schematic --out build/noiseparts/$$corner \
	    | grep -E "^noise [^:]*: [a-z0-9_]+=" || exit 1; \
	done
	@$(PYTHON_BASE) scripts/noise_parts.py build/noiseparts/*/spec/noise/*/noise_parts.txt \
	  > build/noiseparts/summary.txt; status=$$?; cat build/noiseparts/summary.txt; exit $$status

clean:
	rm -rf build
