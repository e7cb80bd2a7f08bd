# ----------------------------------------------------------------------------
# Makefile - suite-shutter build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= typical

.PHONY: all cosim frame test pytest signoff pending clean

all: frame

cosim: build/cosim/row_sequencer.vvp

build/cosim/row_sequencer.vvp: logic/row_sequencer.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

# whole chain at one corner, with the frame plot
frame: cosim
	$(SIGNOFF) sim signoff/readout.toml frame --corner $(CORNER) --samples 0
	$(PYTHON) tools/plot_frame.py build/signoff/readout.sim.frame/spec/frame/$(CORNER)/frame.data doc/frame_$(CORNER).png

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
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
