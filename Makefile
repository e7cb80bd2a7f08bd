# ----------------------------------------------------------------------------
# Makefile - suite-shutter build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= typical

.PHONY: all cosim frame layout layout_png crossings power_up test pytest signoff pending clean

all: frame

cosim: build/cosim/row_sequencer.vvp

build/cosim/row_sequencer.vvp: logic/row_sequencer.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

# whole chain at one corner, with the frame plot
frame: cosim layout
	$(SIGNOFF) sim signoff/readout.toml frame --corner $(CORNER) --samples 0
	$(PYTHON) tools/plot_frame.py build/signoff/readout.sim.frame/spec/frame/$(CORNER)/frame.data doc/frame_$(CORNER).png

# ---------------------------------------------------------------- layout
# Each drawn block is one Magic Tcl script that writes build/layout/CELL.gds.
LAYOUTS = column_sinks pixel_tile
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/layout/%.gds)

# The old GDS goes first, because a script that stops on a Tcl error leaves
# Magic to exit quietly at the end of its input.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null
	test -s $@

# pictures for the documents, drawn by KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout_png: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(KLAYOUT_PYTHON) tools/layout_png.py $< $@

# ---------------------------------------------------------------- crossings and power-up
# Run once outside CI, each into its own folder under build/, with the printed
# figures kept as a table. The sim log is written beside the folder, because
# signoff empties its output folder first.
CROSSINGS      = signoff/crossings/crossings.toml
CROSS_BENCHES  = gain settle amp_loop sh_linearity sinks_current
CROSS_CORNERS  = slow_cold fast_hot_low_supply slow_low_passives fast_high_passives
POWER_CORNERS  = typical fast_hot

empty :=
space := $(empty) $(empty)
comma := ,

crossings: layout tools/sim_table.py
	mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(CROSS_BENCHES) --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) \
	    --samples 0 -j 2 --out build/crossings/sim >build/crossings/sim.log 2>&1 \
	    || { cat build/crossings/sim.log; exit 1; }
	cat build/crossings/sim.log
	$(PYTHON) tools/sim_table.py build/crossings/sim.log build/crossings/table.md \
	    --benches $(CROSS_BENCHES) --corners $(CROSS_CORNERS)
	cat build/crossings/table.md

# The pixel devices keep their schematic names only with --schematic.
power_up: layout tools/sim_table.py
	mkdir -p build/power_up
	$(SIGNOFF) sim $(CROSSINGS) power_up --corner $(subst $(space),$(comma),$(POWER_CORNERS)) \
	    --schematic --samples 0 -j 2 --out build/power_up/sim >build/power_up/sim.log 2>&1 \
	    || { cat build/power_up/sim.log; exit 1; }
	cat build/power_up/sim.log
	$(PYTHON) tools/sim_table.py build/power_up/sim.log build/power_up/table.md \
	    --benches power_up --corners $(POWER_CORNERS)
	cat build/power_up/table.md

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
