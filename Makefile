# Mulvane: 4 GHz integer-N supply-regulated ring PLL.
#   make           the whole transistor loop at the typical corner (fits, the loop, the model's
#                  agreement); prints its figures and exits non-zero on a bad run
#   make test      the measurement, model and logic tests (pytest); what .ci/run calls
#   make signoff   every bench at every corner through signoff (what CI runs after the tests)
#   make sim BENCH=ring CORNER=slow   one bench at one corner, while designing
#   make logic     the logic bench (cocotb and Icarus around the model), no corner
# Both main commands install the Python packages they import (requirements.txt) first.
CONFIG = signoff/mulvane.toml
BENCH ?= loop
CORNER ?= tt
PYTHON ?= python3
SETUP = build/.setup-done

.PHONY: all loop test signoff sim logic setup clean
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

clean:
	rm -rf build
