# ============================================================================
# Makefile   loop runs, unit tests and sign-off
# ============================================================================
PYTHON   := .venv/bin/python
CONFIG   := signoff/regainclock.toml
CORNER   ?= tt

.PHONY: all loop loop-low osc spur driver divider bias test check tools clean

all: check

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
tools: .venv/installed
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }

.venv/installed: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Closed loop: settling run beside ten reference cycles on transistors
# ----------------------------------------------------------------------------
loop: drawn
	signoff sim $(CONFIG) loop_high --corner $(CORNER); status=$$?; \
	$(PYTHON) benches/loop.py high --plot doc/lock_high_$(CORNER).png \
	    --from build/signoff/regainclock.sim.loop_high/spec/loop_high/$(CORNER) && exit $$status

loop-low: drawn
	signoff sim $(CONFIG) loop_low --corner $(CORNER); status=$$?; \
	$(PYTHON) benches/loop.py low --plot doc/lock_low_$(CORNER).png \
	    --from build/signoff/regainclock.sim.loop_low/spec/loop_low/$(CORNER) && exit $$status

# ----------------------------------------------------------------------------
# Loop model: block fit at one corner, phase-step replay, fits of every corner
# ----------------------------------------------------------------------------
.PHONY: model fits
MODE      ?= high
MODEL_RUN := build/signoff/regainclock.sim.model/spec/model/$(CORNER)
LOOP_RUN  := build/signoff/regainclock.sim.loop_$(MODE)/spec/loop_$(MODE)/$(CORNER)

model: drawn
	signoff sim $(CONFIG) model --corner $(CORNER); status=$$?; \
	$(PYTHON) benches/model.py --replay $(MODE) --from $(MODEL_RUN) --plot doc/model_$(MODE)_$(CORNER).png \
	    $$(test -f $(LOOP_RUN)/comparison_$(MODE).json -o -f $(LOOP_RUN)/cycles_$(MODE).txt && echo --transistors $(LOOP_RUN)) \
	    && exit $$status

fits: tools
	$(PYTHON) scripts/fits.py

# Standby droop and wake on transistors, relock on the fit of the corner's
# last model bench run, which runs first where there is none
.PHONY: relock
HOLD ?= 100us

relock: drawn
	test -f $(MODEL_RUN)/fit.json || signoff sim $(CONFIG) model --corner $(CORNER) || test -f $(MODEL_RUN)/fit.json
	$(PYTHON) benches/relock.py --from $(MODEL_RUN) --hold $(HOLD)

# ----------------------------------------------------------------------------
# Logic: cocotb cases around the loop model of every corner, reset test
# ----------------------------------------------------------------------------
.PHONY: cocotb

# The logic bench needs numpy, scipy (the loop model), cocotb and Icarus only, not the kit or the
# rest of the venv.
.venv/logic: requirements.txt
	test -x $(PYTHON) || python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$(grep -E '^(numpy|scipy|cocotb)\b' requirements.txt)
	touch $@

cocotb: .venv/logic
	@command -v iverilog >/dev/null || { echo "iverilog is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }
	signoff sim $(CONFIG) logic

# Logic through the kit's stock ORFS flow, timed at slow and fast
.PHONY: flow

flow: tools
	signoff sim $(CONFIG) flow

# ----------------------------------------------------------------------------
# Block benches, one corner
# ----------------------------------------------------------------------------
osc spur driver divider bias: drawn
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Crossings outside the three corners, runs A to D of doc/crossings.rst
.PHONY: crossings
BENCH ?= divider
crossings: tools
	$(PYTHON) scripts/crossings.py $(BENCH)

# ----------------------------------------------------------------------------
# Drawn bank and secondary driver
# ----------------------------------------------------------------------------
# Every bench that holds them simulates build/layout/CELL.spice, Magic's
# extraction with its fingers merged, so drawn must run before any bench.
.PHONY: gds drawn layout
DRAWN   := bank sec_driver
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds:
	mkdir -p build/layout
	for cell in $(DRAWN); do $(KLAYOUT) -r layout/$$cell.py -rd out=build/layout/$$cell.gds || exit 1; done

drawn: tools gds
	for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell -D merged= && \
	    $(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/layout/$$cell.spice || exit 1; \
	done

layout: drawn
	status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; \
	for cell in $(DRAWN); do \
	    $(KLAYOUT) -r layout/plot.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Datasheet from a signoff run's reports
# ----------------------------------------------------------------------------
# REPORTS holds one folder a configuration, as build/signoff does after make
# check. DATASHEET_FLAGS takes --commit, --date, --ci or --draft.
.PHONY: datasheet
REPORTS ?= build/signoff

datasheet: tools
	$(PYTHON) scripts/datasheet.py --from $(REPORTS) $(DATASHEET_FLAGS)

# ----------------------------------------------------------------------------
# Unit tests and sign-off
# ----------------------------------------------------------------------------
test: tools
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the drawn blocks first because they take seconds
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)

check: test drawn
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
