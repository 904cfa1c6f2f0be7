# Gazelle5 build and checks

export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gazelle5.toml
CORNER ?= typical

.PHONY: all rtl test macro bench signoff plot crossings rules clean

all: rtl

# Sequencer
build/rtl/gazelle5_seq_tb.vvp: rtl/gazelle5_seq.sv rtl/gazelle5_seq_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/gazelle5_seq_tb.vvp

# Unit tests of the measurements, and the sequencer's RTL bench
test: rtl
	$(PYTHON) -m pytest -q tests
	bash benches/seq.sh

# Main job: the whole macro woken from power-down at one corner
macro:
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

# Any other bench, for example make bench BENCH=tuning CORNER=slow
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

# Datasheet plot of the core conductance (typical)
plot:
	$(SIGNOFF) sim $(CONFIG) oneport --corner typical
	PYTHONPATH=. $(PYTHON) benches/oneport_plot.py build/signoff/gazelle5.sim.oneport/spec/oneport/typical doc/oneport.png

# LU.b and wide-line spacing on every drawn cell
rules:
	@ls build/layout/*.gds >/dev/null 2>&1 || { echo "rules: no GDS in build/layout" >&2; exit 1; }
	@status=0; for gds in build/layout/*.gds; do \
	  echo "== $$gds"; \
	  $(PYTHON) layout/rules.py "$$gds" --top "$$(basename "$$gds" .gds)" || status=1; \
	done; exit $$status

clean:
	rm -rf build
