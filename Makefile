# Mulvane: 4 GHz integer-N supply-regulated ring PLL.
#   make           the whole transistor loop at the typical corner (fits, the loop, the model's
#                  agreement, and beside them the loop with the logic's RTL in the run, the
#                  cosim_* figures: 37 minutes on an idle machine); prints its figures and exits
#                  non-zero on a bad run
#   make test      the measurement, model and logic tests (pytest); what .ci/run calls
#   make signoff   every bench at every corner through signoff (what CI runs after the tests)
#   make sim BENCH=ring CORNER=slow   one bench at one corner, while designing
#   make logic     the logic bench (cocotb and Icarus around the model), no corner
#   make flow      the logic's layout: the flow bench (flow/run.py: the stock OpenROAD flow on
#                  asap7, then the routed layout timed at slow and fast), no corner
#   make wire2     every corner bench at tt, slow and fast with the wire load doubled (cwire
#                  0.30 fF, through signoff's --at; no netlist edited) on WIRE2_JOBS cores, its
#                  spec table in build/wire2/spec/table.md; then the rows of one corner, which a
#                  sweep over three leaves unmeasured (the mismatch and duty rows at tt, jitter
#                  at slow), in build/wire2_tt and build/wire2_slow; a long sweep outside CI
#   make crossings the crossings, once, outside CI: each block's shortest bench and the model
#                  bench (and the balance bench at the first two) at slow process cold, fast
#                  process hot at the low supply, and the
#                  passives against the devices (R and C +20 % with fast, -20 % with slow), each
#                  in build/cross/NAME
#   make steps     each bench's step proof at tt: with MULVANE_STEPS=1 a bench runs, instead of its
#                  rows, its representative decks at the time step it runs and at the finer step
#                  it was cut from, printing both figures (steps_*_new, steps_*_old); rerun after
#                  a circuit change, so the cut is proven again rather than redone; STEPS_JOBS
#                  benches at once, each log in build/steps/BENCH
#   make pump-all  the pump bench's decks that no row reads (the whole-window ramps: Icp·R,
#                  mismatch, the top of vctrl; standby leak and droop; the wake's settling), at
#                  tt, slow and fast, for the datasheet (MULVANE_PUMP_ALL=1), in build/pump_all
#   make reg-extra the regulator bench's figures that no row reads (bias currents, the wake,
#                  .noise with its .ac cross-check, vmid) at tt, slow and fast
#                  (MULVANE_REG_EXTRA=1), in build/reg_extra
#   make rows NORMAL=.../spec/values.csv NORMAL_RUN="..." WIRE2_RUN="..."
#                  the datasheet's table of rows (doc/rows.py) from a whole run and the sweep
# Both main commands install the Python packages they import (requirements.txt) first.
CONFIG = signoff/mulvane.toml
BENCH ?= loop
CORNER ?= tt
PYTHON ?= python3
SETUP = build/.setup-done

.PHONY: all loop test signoff sim logic flow setup clean wire2 rows crossings steps pump-all reg-extra
# each block's shortest bench: ring (and regulator) -> ring, regulator and bias -> reg, detector,
# pump and filter -> pump, buffer -> buffer, dividers -> divider, vmid and the preset -> preset;
# and the model bench, for the loop's rows where the crossings move the lock against vmid (at
# cold_slow N = 16 locks above it) and the gain with it, at N = 16, 14 and 12; the balance
# bench at the two crossings where the cell's switching points move most (ss cold, ff hot at the
# low supply: design review R33)
CROSS_BENCHES = ring reg pump buffer divider preset model
cold_slow_EXTRA = balance
hot_fast_low_EXTRA = balance
CROSS_JOBS ?= 2
CROSSINGS = cold_slow hot_fast_low rc_fast rc_slow
cold_slow_AT = --corner slow --at temp=-40
hot_fast_low_AT = --corner fast --at temp=125 --at vdd=0.665
rc_fast_AT = --corner fast --at rfac=1.2 --at cfac=1.2
rc_slow_AT = --corner slow --at rfac=0.8 --at cfac=0.8
# the corner benches; the logic bench has no corner and no wire load
WIRE2_BENCHES = wake loop reg startup pump buffer ring balance model divider preset
WIRE2_CWIRE = 0.3e-15
WIRE2_JOBS ?= 8
# rows of one corner (the mismatch bench and the buffer's duty over its seeds at tt, jitter at
# slow): a sweep over three corners gives them no value, so they run again at their corner
WIRE2_TT_BENCHES = match buffer
WIRE2_SLOW_BENCHES = model
WIRE2_VALUES = build/wire2/spec/values.csv build/wire2_tt/spec/values.csv \
  build/wire2_slow/spec/values.csv
# the benches whose time steps were cut, each with its MULVANE_STEPS=1 proof
STEP_BENCHES = wake startup loop model reg ripple pump match
STEPS_JOBS ?= 4
all: loop

$(SETUP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(SETUP)

loop: $(SETUP)
	signoff sim $(CONFIG) loop --corner tt

test: $(SETUP)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(SETUP)
	signoff run $(CONFIG)

sim: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

logic: $(SETUP)
	signoff sim $(CONFIG) logic

flow: $(SETUP)
	signoff sim $(CONFIG) flow

wire2: $(SETUP)
	mkdir -p build
	MULVANE_PUMP_ALL=1 MULVANE_REG_EXTRA=1 signoff sim $(CONFIG) $(WIRE2_BENCHES) --corner tt,slow,fast --at cwire=$(WIRE2_CWIRE) \
	  -j $(WIRE2_JOBS) --out build/wire2 > build/wire2.log 2>&1; rc=$$?; \
	  grep '^row' build/wire2.log; echo "wire2: signoff exit $$rc (1 when a row misses)"
	signoff sim $(CONFIG) $(WIRE2_TT_BENCHES) --corner tt --at cwire=$(WIRE2_CWIRE) \
	  -j $(WIRE2_JOBS) --out build/wire2_tt > build/wire2_tt.log 2>&1; rc=$$?; \
	  grep '^row' build/wire2_tt.log; echo "wire2 at tt: signoff exit $$rc"
	signoff sim $(CONFIG) $(WIRE2_SLOW_BENCHES) --corner slow --at cwire=$(WIRE2_CWIRE) \
	  --out build/wire2_slow > build/wire2_slow.log 2>&1; rc=$$?; \
	  grep '^row' build/wire2_slow.log; echo "wire2 at slow: signoff exit $$rc"

crossings: $(addprefix cross_,$(CROSSINGS))

cross_%: $(SETUP)
	mkdir -p build/cross
	MULVANE_PUMP_ALL=1 MULVANE_REG_EXTRA=1 signoff sim $(CONFIG) $(CROSS_BENCHES) $($*_EXTRA) $($*_AT) -j $(CROSS_JOBS) --out build/cross/$* \
	  > build/cross/$*.log 2>&1; echo "crossing $*: exit $$?"

# a bench in its proof mode prints no row's figure, so signoff sim exits non-zero: its exit is not
# the verdict; each bench must print its steps_ lines, and the target fails where one did not
steps: $(SETUP)
	mkdir -p build/steps
	printf '%s\n' $(STEP_BENCHES) | xargs -P $(STEPS_JOBS) -I{} sh -c \
	  'MULVANE_STEPS=1 signoff sim $(CONFIG) {} --corner tt --out build/steps/{} > build/steps/{}.log 2>&1; true'
	@fail=0; for b in $(STEP_BENCHES); do f=build/steps/$$b/spec/$$b/tt/command.log; \
	  if grep -q '^steps_' $$f 2>/dev/null; then grep '^steps_' $$f | sed "s/^/$$b: /"; \
	  else echo "$$b: no step proof printed (see build/steps/$$b.log)"; fail=1; fi; done; exit $$fail

pump-all: $(SETUP)
	MULVANE_PUMP_ALL=1 signoff sim $(CONFIG) pump --corner tt,slow,fast -j 3 --out build/pump_all

reg-extra: $(SETUP)
	for c in tt slow fast; do \
	  MULVANE_REG_EXTRA=1 signoff sim $(CONFIG) reg --corner $$c --out build/reg_extra/$$c || exit 1; \
	done

rows:
	$(PYTHON) doc/rows.py $(NORMAL) $(WIRE2_VALUES) --normal-run "$(NORMAL_RUN)" --wire2-run "$(WIRE2_RUN)"

clean:
	rm -rf build
