# ============================================================================
# Makefile  -  benches, tests and sign-off of gleanlock
# ============================================================================

CORNER ?= tt_1v80_27c
CONFIG := signoff/dll.toml

.PHONY: all test cocotb layout loop loop400 line taps psr pump model logic flow sim check plots corners blocks block clean

CORNERS    := tt_1v80_27c ss_1v71_125c ff_1v89_n40c
BLOCK_TBS  := $(wildcard bench/tb_*.sp)
PDK_ROOT   ?= /opt/pdk

all: test

# unit tests of the bench measurements, the model and the logic
TCL_TESTS := $(wildcard tests/test_*.tcl)

test: cocotb
	for script in $(TCL_TESTS); do tclsh $$script || exit 1; done
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# cocotb from the Python registry where it is missing, as CI installs it
COCOTB_VERSION := 2.0.1

cocotb:
	python3 -c "import cocotb, sys; sys.exit(cocotb.__version__ != '$(COCOTB_VERSION)')" 2>/dev/null || \
	    python3 -m pip install --quiet --disable-pip-version-check "cocotb==$(COCOTB_VERSION)"

# the drawn delay line, in batch Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dll_delay_line.gds

build/layout/dll_delay_line.gds: layout/dll_delay_line.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dll_delay_line.tcl > magic.log 2>&1
	test -s $@

# the drawn line's extracted netlist, which the block testbenches include
build/extracted/dll_delay_line.spice: build/layout/dll_delay_line.gds spice/dll_delay_line.spice spice/dll_delay_stage.spice
	signoff extract signoff/dll_delay_line.toml

# Every bench that holds the line simulates its drawn layout, so the layout
# is built first.

# closed transistor loop at one corner (the main job)
loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the same loop at 400 MHz at every corner, each in build/loop400/CORNER
loop400: layout
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) loop400 --corner $$corner --out build/loop400/$$corner || exit 1; \
	done

# band span and overlap at one corner
line: layout
	signoff sim $(CONFIG) line --corner $(CORNER)

# one row bench at one corner
taps psr pump: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

model: layout cocotb
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic's cocotb bench around the phase model
logic: cocotb
	signoff sim $(CONFIG) logic

# dll_ctrl through the stock OpenROAD flow, into build/flow
flow:
	bash flow/flow.sh

# one bench by hand, outside signoff: make sim BENCH=loop
sim: build/extracted/dll_delay_line.spice
	SIGNOFF_CORNER=$(CORNER) tclsh bench/$(BENCH).tcl

# every row at every corner
check: layout cocotb
	signoff run $(CONFIG)

# model headers that the block testbenches include
corners: $(CORNERS:%=build/corner/%.spice) build/corner/stdcells.spice

build/corner/stdcells.spice:
	mkdir -p build/corner
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

build/corner/%.spice: bench/corner.tcl
	mkdir -p build/corner
	tclsh bench/corner.tcl $* > $@

# every block testbench at one corner, one run folder each
blocks: corners
	for deck in $(BLOCK_TBS); do \
	    $(MAKE) --no-print-directory block TB=$$(basename $$deck .sp) CORNER=$(CORNER) || exit 1; \
	done

# one block testbench at one corner: make block TB=tb_dll_pfd CORNER=ss_1v71_125c
# The deck is copied with its corner header swapped and its paths made absolute.
block: corners build/extracted/dll_delay_line.spice
	mkdir -p build/blocks/$(CORNER)/$(TB)
	sed -e 's#\.\./#$(CURDIR)/#g' -e 's#tt_1v80_27c\.spice#$(CORNER).spice#' \
	    bench/$(TB).sp > build/blocks/$(CORNER)/$(TB)/$(TB).sp
	cd build/blocks/$(CORNER)/$(TB) && ngspice -b $(TB).sp > run.log 2>&1

# lock transient plot from the last loop run at the typical corner, and the
# drawn line
plots: layout
	python3 doc/plots/dll_delay_line_layout.py build/layout/dll_delay_line.gds doc/plots/dll_delay_line.png
	python3 doc/plots/lock_transient.py build/signoff/dll.sim.loop/spec/loop/tt_1v80_27c/loop_cycles.txt doc/plots/lock_transient.png
	python3 doc/plots/step_response.py build/signoff/dll.sim.loop/spec/loop/tt_1v80_27c/step_response.txt doc/plots/step_response.png

clean:
	rm -rf build
