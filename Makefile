SIGNOFF ?= signoff
CORNER ?= tt
BUILD := build
COSIM := $(BUILD)/rtl/stavra_trim_cosim.vvp
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(BUILD)/gds/stavra_bias.gds $(BUILD)/gds/stavra_core.gds $(BUILD)/gds/stavra_ladder.gds \
           $(BUILD)/gds/stavra_buffer.gds $(BUILD)/gds/stavra_comparator.gds

.PHONY: all rtl layout layout-png crossings dips curves trim logic transfer flow sim unit signoff test clean

all: rtl

rtl: $(COSIM)

$(COSIM): benches/logic/stavra_trim_cosim.sv rtl/stavra_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Drawn blocks: each script writes its own GDS under build/gds
layout: $(LAYOUTS)

# Magic exits 0 when its script stops on an error, so the old views are removed first and
# the new ones must exist afterwards.
$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@ $(BUILD)/lef/$*.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	test -s $@ && test -s $(BUILD)/lef/$*.lef

# Layout pictures for the docs, committed with this generator
layout-png: layout
	python3 doc/plot_layout.py

# Crossing runs outside CI, logged under build/crossings
crossings: rtl layout
	crossings/run.sh

# Longer and slower supply dips outside CI, logged under build/dips
dips: rtl layout
	crossings/dips.sh

# Datasheet curves outside CI, run into build/curves and plotted into doc/
curves: rtl layout
	doc/curves/run.sh
	python3 doc/plot_curves.py

# The main job: whole-circuit trim at one corner, with what it needs built first
trim: rtl layout
	$(SIGNOFF) sim signoff/stavra.toml trim --corner $(CORNER) --samples 0

# Logic testbench and reset test around the model, in Icarus
logic:
	python3 benches/logic/logic.py

# Full trim transfer on the model, outside CI: every code, temperature and supply at each
# corner's fit, written to build/transfer
transfer: rtl layout
	$(SIGNOFF) sim signoff/stavra.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/transfer/fit
	python3 benches/model/transfer.py $(BUILD)/transfer

# Any bench at one corner: make sim BENCH=psrr CORNER=ss_cold
sim: rtl layout
	$(SIGNOFF) sim signoff/stavra.toml $(BENCH) --corner $(CORNER)

# Stock OpenROAD flow of the trim logic, run by hand into build/flow
flow:
	bash flow/run.sh

unit:
	python3 -m pytest -q tests

signoff: rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
