# Gazelle5 build and checks

export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gazelle5.toml
CORNER ?= typical

.PHONY: all deps rtl test macro bench signoff plot times crossings clean

all: rtl

# Python packages
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Sequencer
build/rtl/gazelle5_seq_tb.vvp: rtl/gazelle5_seq.sv rtl/gazelle5_seq_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/gazelle5_seq_tb.vvp

# Unit tests of the measurements, and the sequencer's RTL bench
test: deps rtl
	$(PYTHON) -m pytest -q tests
	bash benches/seq.sh

# Main job: the whole macro woken from power-down at one corner
macro: deps
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

# Any other bench, for example make bench BENCH=tuning CORNER=slow
bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps all
	$(SIGNOFF) run $(CONFIG)

# Datasheet plot of the core conductance (typical)
plot: deps
	$(SIGNOFF) sim $(CONFIG) oneport --corner typical
	PYTHONPATH=. $(PYTHON) benches/oneport_plot.py build/signoff/gazelle5.sim.oneport/spec/oneport/typical doc/oneport.png

# CPU and wall seconds of every bench at one corner, for example make times BENCHES="pnoise tuning" SAMPLES=2
times: deps
	$(PYTHON) benches/times.py --config $(CONFIG) --corner $(CORNER) $(if $(BENCHES),--benches $(BENCHES)) $(if $(SAMPLES),--samples $(SAMPLES))

clean:
	rm -rf build
