# ============================================================================
# Makefile  -  benches, tests and sign-off of gleanlock
# ============================================================================

CORNER ?= tt_1v80_27c
CONFIG := signoff/dll.toml

.PHONY: all test loop line sim check datasheet plots clean

all: test

# unit tests of the bench measurements
test:
	tclsh tests/test_measure.tcl

# closed transistor loop at one corner (the main job)
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# band span and overlap at one corner
line:
	signoff sim $(CONFIG) line --corner $(CORNER)

# one bench by hand, outside signoff: make sim BENCH=loop
sim:
	SIGNOFF_CORNER=$(CORNER) tclsh bench/$(BENCH).tcl

# every row at every corner
check:
	signoff run $(CONFIG)

# lock transient plot from the last loop run at the typical corner
plots:
	python3 doc/plots/lock_transient.py build/signoff/dll.sim.loop/spec/loop/tt_1v80_27c/loop_cycles.txt doc/plots/lock_transient.png

clean:
	rm -rf build
