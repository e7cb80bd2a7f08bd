# ----------------------------------------------------------------------------
# Makefile - suite-shutter build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= typical

.PHONY: all cosim frame layout layout_png test pytest signoff pending clean

all: frame

cosim: build/cosim/row_sequencer.vvp

build/cosim/row_sequencer.vvp: logic/row_sequencer.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

# whole chain at one corner, with the frame plot
frame: cosim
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
