# ----------------------------------------------------------------------------
# Makefile - suite-shutter build, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= typical

.PHONY: all cosim frame layout layout_png crossings power_up sequencer sequencer_frame test pytest signoff pending clean

all: frame

cosim: build/cosim/frame_harness.vvp

build/cosim/frame_harness.vvp: logic/row_sequencer.sv logic/row_decoder.sv benches/models/frame_harness.sv tools/build_cosim.sh
	sh tools/build_cosim.sh

# whole chain at one corner, with the frame plot
frame: cosim layout
	$(SIGNOFF) sim signoff/readout.toml frame --corner $(CORNER) --samples 0
	$(PYTHON) tools/plot_frame.py build/signoff/readout.sim.frame/spec/frame/$(CORNER)/frame.data doc/frame_$(CORNER).png

# ---------------------------------------------------------------- layout
# Each drawn block is one Magic Tcl script that writes build/layout/CELL.gds.
LAYOUTS = column_sinks pixel_tile ota column_amp_network column_sh tx_driver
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
CROSS_CORNERS  = slow_cold fast_hot_low_supply slow_cold_high_supply slow_low_passives fast_high_passives
FRONT_BENCHES  = reset_step pedestal tx_level tx_array
FRONT_CORNERS  = fast_hot_low_supply slow_cold_high_supply
POWER_CORNERS  = typical fast_hot fast_hot_low_supply slow_cold_high_supply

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
	$(SIGNOFF) sim $(CROSSINGS) $(FRONT_BENCHES) --corner $(subst $(space),$(comma),$(FRONT_CORNERS)) \
	    --samples 0 -j 2 --out build/crossings/front >build/crossings/front.log 2>&1 \
	    || { cat build/crossings/front.log; exit 1; }
	grep "^row " build/crossings/front.log | tee build/crossings/front_rows.txt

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

# ---------------------------------------------------------------- sequencer
# The testbench around the model and the reset test, at 8 rows as sign-off
# runs them, and once at 1024 rows for a whole frame's timing.
sequencer:
	SIGNOFF_DIR=$(CURDIR)/build/sequencer sh logic/sequencer_bench.sh

sequencer_frame:
	SIGNOFF_DIR=$(CURDIR)/build/sequencer_1024 SEQUENCER_ROWS=1024 sh logic/sequencer_bench.sh
	grep -h "^frame period\|^read\|^exposure" build/sequencer_1024/sequencer_tb.log

test: pytest signoff datasheet_check pending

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

# ---------------------------------------------------------------- plots
# Datasheet curves and the characteristics table from the typical runs of
# the last sign-off run. Nothing is simulated here, so a missing run folder
# stops the target. CI writes them under build/doc to show that they build.
PLOT_RUNS    ?= build/signoff/readout/spec
SIGNOFF_RUNS ?= build/signoff
DOC_OUT      ?= doc

.PHONY: plots characteristics tails datasheet_check

plots:
	mkdir -p $(DOC_OUT)
	$(PYTHON) tools/plot_step.py     $(PLOT_RUNS)/settle/typical   $(DOC_OUT)/amp_step.png
	$(PYTHON) tools/plot_loop.py     $(PLOT_RUNS)/amp_loop/typical $(DOC_OUT)/amp_loop.png
	$(PYTHON) tools/plot_transfer.py $(PLOT_RUNS)/swing/typical    $(DOC_OUT)/transfer.png
	$(PYTHON) tools/plot_frame.py    $(PLOT_RUNS)/frame/typical/frame.data $(DOC_OUT)/frame_typical.png

characteristics:
	mkdir -p $(DOC_OUT)
	$(PYTHON) tools/characteristics.py $(DOC_OUT)/characteristics.rst \
	    signoff/readout.toml=$(SIGNOFF_RUNS)/readout/spec/values.csv \
	    signoff/pixel_tile.toml=$(SIGNOFF_RUNS)/pixel_tile/spec/values.csv \
	    signoff/column_sinks.toml=$(SIGNOFF_RUNS)/column_sinks/spec/values.csv \
	    signoff/ota.toml=$(SIGNOFF_RUNS)/ota/spec/values.csv \
	    signoff/column_amp_network.toml=$(SIGNOFF_RUNS)/column_amp_network/spec/values.csv \
	    signoff/column_sh.toml=$(SIGNOFF_RUNS)/column_sh/spec/values.csv \
	    signoff/tx_driver.toml=$(SIGNOFF_RUNS)/tx_driver/spec/values.csv

# dark and full-scale levels 4.5 standard deviations about their mean
tails:
	mkdir -p $(DOC_OUT)
	$(PYTHON) tools/sigma_tail.py $(SIGNOFF_RUNS)/readout/spec/frame \
	    pixel_dark_level_v pixel_full_scale_v >$(DOC_OUT)/mismatch_tails.txt
	cat $(DOC_OUT)/mismatch_tails.txt

datasheet_check:
	$(MAKE) plots characteristics tails DOC_OUT=build/doc

# ---------------------------------------------------------------- model
# The column model's transfer curve at typical, on the parameters that the
# model bench extracts there. MODEL_PARAMETERS may name another bench run's
# model_parameters.json, which skips the simulation.
MODEL_CONFIG     ?= signoff/readout.toml
MODEL_RUN        ?= build/model/sim
MODEL_PARAMETERS ?= $(MODEL_RUN)/spec/model/typical/model_parameters.json

.PHONY: model_transfer

model_transfer: $(MODEL_PARAMETERS) tools/model_transfer.py
	mkdir -p build/model
	$(PYTHON) tools/model_transfer.py $(MODEL_PARAMETERS) build/model/transfer.csv doc/model_transfer.png

$(MODEL_RUN)/spec/model/typical/model_parameters.json: layout
	$(SIGNOFF) sim $(MODEL_CONFIG) model --corner typical --samples 0 --out $(MODEL_RUN)
	test -s $@
