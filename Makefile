# Mulvane: 4 GHz integer-N supply-regulated ring PLL.
#   make        the whole transistor loop at the typical corner; prints its lock figures
#   make test   the measurement and model tests (pytest)
#   make signoff   every bench at every corner through signoff (what CI runs after the tests)
#   make sim BENCH=ring CORNER=slow   one bench at one corner, while designing
CONFIG = signoff/mulvane.toml
BENCH ?= loop
CORNER ?= tt

.PHONY: all loop test signoff sim clean
all: loop

loop:
	signoff sim $(CONFIG) loop --corner tt

test:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
