SIGNOFF ?= signoff
CORNER ?= tt
BUILD := build
COSIM := $(BUILD)/rtl/stavra_trim_cosim.vvp

.PHONY: all rtl trim sim unit signoff test clean

all: rtl

rtl: $(COSIM)

$(COSIM): benches/stavra_trim_cosim.sv rtl/stavra_trim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Whole-circuit trim at one corner, the main job while designing
trim: rtl
	$(SIGNOFF) sim signoff/stavra.toml trim --corner $(CORNER)

# Any bench at one corner: make sim BENCH=psrr CORNER=ss_cold
sim: rtl
	$(SIGNOFF) sim signoff/stavra.toml $(BENCH) --corner $(CORNER)

unit:
	python3 -m pytest -q tests

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
