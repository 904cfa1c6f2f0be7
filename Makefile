# Gazelle5 build and checks

export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gazelle5.toml
CORNER ?= typical

.PHONY: all rtl layout test macro bench signoff plot crossings clean

all: rtl layout

# Sequencer
build/rtl/gazelle5_seq_tb.vvp: rtl/gazelle5_seq.sv rtl/gazelle5_seq_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/gazelle5_seq_tb.vvp

# Drawn blocks, one GDS each under build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gazelle5_layout.py
	$(PYTHON) layout/gazelle5_extract.py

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

clean:
	rm -rf build
