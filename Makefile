# Gazelle5 build and checks

export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gazelle5.toml
CORNER ?= typical
# The kit's PCells need its KLayout macros. Their library writes a preprocessed module
# to a fixed name in the temporary folder and deletes it after loading, so two builds
# side by side (the sign-off's faults) each get a folder of their own.
KLAYOUT_TMP := $(CURDIR)/build/tmp
KLAYOUT := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all deps rtl model flow layout test macro bench signoff plot datasheet-plots times crossings sweeps rules clean

all: rtl model flow layout

# Python packages
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Sequencer
build/rtl/gazelle5_seq_tb.vvp: rtl/gazelle5_seq.sv rtl/gazelle5_seq_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

rtl: build/rtl/gazelle5_seq_tb.vvp

# Sequencer through the stock OpenROAD flow into build/flow, on at most 3 cores
flow:
	bash flow/gazelle5_seq.sh

# Verilog-A model of the macro, for ngspice's osdi command
build/model/gazelle5.osdi: model/gazelle5.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/gazelle5.osdi

# Drawn blocks, one GDS each under build/layout. The macro's benches simulate the
# drawn MOS cells from Magic's capacitance-only netlist with each group of parallel
# fingers merged (build/merged), and read M1 and M2 of the merged core and R_fb of
# the merged buffer by name. The wired configuration simulates the same cells
# extracted with resistance (build/rc), finger by finger.
MOS_CELLS := gazelle5_core gazelle5_band gazelle5_buffer

layout:
	$(KLAYOUT) -r layout/gazelle5_layout.py
	$(PYTHON) layout/gazelle5_extract.py
	mkdir -p build/merged build/probes
	for cell in $(MOS_CELLS); do \
	  $(SIGNOFF) extract signoff/$$cell.toml -D pex=c $$cell --to build/magic --out build/signoff/magic_$$cell && \
	  $(PYTHON) layout/gazelle5_merge.py build/magic/$$cell.spice build/merged/$$cell.spice && \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell --to build/rc --out build/signoff/rc_$$cell || exit 1; \
	done
	$(PYTHON) -m gazelle5 probes build/merged/gazelle5_core.spice > build/probes/core.tmp
	mv build/probes/core.tmp build/probes/core.sp
	$(PYTHON) -m gazelle5 probes build/rc/gazelle5_core.spice > build/probes/core_rc.tmp
	mv build/probes/core_rc.tmp build/probes/core_rc.sp
	$(PYTHON) -m gazelle5 probes build/merged/gazelle5_buffer.spice --buffer > build/probes/buffer.tmp
	mv build/probes/buffer.tmp build/probes/buffer.sp

# Unit tests of the measurements, and the sequencer's RTL bench
test: deps rtl
	$(PYTHON) -m pytest -q tests
	bash benches/seq.sh

# Main job: the whole macro woken from power-down at one corner. It needs the drawn
# cells, and the flow's routed sequencer for the bench's routed view. The decks'
# progress is printed every 30 s while signoff runs them.
RUNS := build/signoff/gazelle5.sim
macro: deps layout flow
	$(PYTHON) benches/watch.py $(RUNS).macro/spec/macro/$(CORNER) -- $(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)

# Any other bench, for example make bench BENCH=tuning CORNER=slow
bench: deps layout flow
	$(PYTHON) benches/watch.py $(RUNS).$(BENCH)/spec/$(BENCH)/$(CORNER) -- $(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps all
	$(SIGNOFF) run $(CONFIG)

# Datasheet plots: the core conductance (typical), the drawn core and the drawn buffer
plot: deps layout
	$(SIGNOFF) sim $(CONFIG) oneport --corner typical
	PYTHONPATH=. $(PYTHON) benches/oneport_plot.py build/signoff/gazelle5.sim.oneport/spec/oneport/typical doc/oneport.png
	$(KLAYOUT) -rd cell=gazelle5_core -rd png=doc/core_layout.png -r layout/gazelle5_png.py
	$(KLAYOUT) -rd cell=gazelle5_buffer -rd png=doc/buffer_layout.png -rd height=330 -r layout/gazelle5_png.py

# Datasheet plot of the wake-up from a run's macro folders, for example
# RUN=/tmp/ci/main/build/signoff/gazelle5 or RUN=build/signoff/gazelle5.sim.macro
RUN ?= build/signoff/gazelle5
LABEL ?= sign-off run
datasheet-plots: deps
	PYTHONPATH=. $(PYTHON) benches/wake_plot.py $(RUN)/spec/macro/slow doc/wakeup.png --label "out after pd falls at slow (ss, 1.08 V, -20 C), extracted cells, $(LABEL)"

# CPU and wall seconds of every bench at one corner, for example make times BENCHES="pnoise tuning" SAMPLES=2
times: deps
	$(PYTHON) benches/times.py --config $(CONFIG) --corner $(CORNER) $(if $(BENCHES),--benches $(BENCHES)) $(if $(SAMPLES),--samples $(SAMPLES))

# Each block's shortest bench at the crossings of the specification's ranges, and the woken
# macro, tuning and duty at slow devices from -20 to 85 C on the cells extracted with
# resistance, outside CI (about an hour on 8 cores). Rows that miss there are printed by
# signoff; the tables go into the design notes.
crossings: deps all
	-$(SIGNOFF) run crossings/gazelle5_crossings.toml
	-$(SIGNOFF) run crossings/gazelle5_slow_wired.toml
	cat build/signoff/gazelle5_crossings/spec/table.md build/signoff/gazelle5_slow_wired/spec/table.md

# Long sweeps at every corner, outside CI: the tuning of every band code from 0 to 1.2 V in
# 50 mV steps, and the phase-noise estimate from 10 kHz to 10 MHz at 5.0 GHz. About an
# hour on 6 cores. The report, doc/sweeps.rst, records failed runs and points too, and
# names the commit that it ran on.
sweeps: deps all
	-$(SIGNOFF) sim sweeps/gazelle5_sweeps.toml tuning_sweep
	-$(SIGNOFF) sim sweeps/gazelle5_sweeps.toml pnoise_offsets
	$(PYTHON) benches/sweeps_report.py build/signoff doc --label "commit $$(git describe --always --dirty)"

# LU.b and wide-line spacing on every drawn cell
rules:
	@ls build/layout/*.gds >/dev/null 2>&1 || { echo "rules: no GDS in build/layout" >&2; exit 1; }
	@status=0; for gds in build/layout/*.gds; do \
	  echo "== $$gds"; \
	  $(PYTHON) layout/rules.py "$$gds" --top "$$(basename "$$gds" .gds)" || status=1; \
	done; exit $$status

clean:
	rm -rf build
