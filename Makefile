# bloom-tank 2.4 GHz tunable LNA on SKY130.
#   make          the main job: the drawn core (make gds), then every bench at the typical corner
#                 (tt, 1.8 V, 27 C) on its extracted netlist (the schematic-only benches on the schematic),
#                 then the table of their figures
#   make check    the measurement tests, the drawn core (make gds), then `signoff run` on every
#                 configuration in signoff/
#   make blocks   each block's own short bench at tt (benches/blocks/blocks.toml, schematic)
#   make crossings  each block's bench and the whole LNA's ac and noise at the crossings of the
#                 specification's ranges that no locked corner covers (outside CI, recorded)
#   make plots    the datasheet's curves: ac, noise, iso, p1db and nfsweep at the five corners on the
#                 extracted core into build/char, then docs/plots/*.png (matplotlib in build/venv)
#                 and the table of every locked row (build/datasheet_table.md)
#   make gds      the drawn core from layout/lna_core.py: build/gds/lna_core.gds and each block
#                 alone (lna_bank.gds, which the ac bench probes, lna_cascode, lna_s2d, lna_bias;
#                 never committed); make layout-png draws docs/lna_core.png from lna_core.gds
# Needs ngspice 45, python3 and the `signoff` command, with the SKY130 kit under PDK_ROOT.

# a failing run fails its recipe, also inside a pipe to tee
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

BENCHES := ac noise iso p1db tran stab rxtx
SCHEMATIC_BENCHES := txsig margins noiseshare
BLOCK_BENCHES := $(patsubst benches/blocks/%.sp,blk_%,$(wildcard benches/blocks/*.sp))
BLOCKS_CONFIG := benches/blocks/blocks.toml
CROSSINGS_CONFIG := benches/crossings/lna_crossings.toml
BLOCKS_CROSSINGS_CONFIG := benches/crossings/blocks_crossings.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# a Python with KLayout's module (klayout.db, klayout.lay)
PYTHON_EXE ?= python3

CHAR_BENCHES := ac noise iso p1db nfsweep
CHAR_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low
VENV := build/venv
MATPLOTLIB := matplotlib==3.11.2

.PHONY: all tt check test signoff blocks crossings gds layout-png plots clean

all: tt

tt: gds
	@mkdir -p build
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out build/signoff/tt \
	  | tee build/tt.log | grep -v '^row '
	signoff sim signoff/lna.toml $(SCHEMATIC_BENCHES) --schematic --corner tt --samples 0 \
	  --out build/signoff/tt_schematic | tee build/tt_schematic.log | grep -v '^row '
	@python3 tools/results.py build/signoff/tt build/signoff/tt_schematic

check: test gds signoff

test:
	python3 tests/run.py

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

blocks:
	signoff sim $(BLOCKS_CONFIG) $(BLOCK_BENCHES) --corner tt --samples 0

# fast transistors hot at the low supply (passives low), and fast transistors against high passives:
# the whole LNA's ac and noise on the extracted core, each block's bench on its schematic
crossings:
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) ac noise --corner ff_cold --at temp=85 --at vdd=1.62 \
	  --samples 0 --out build/crossings/lna_ff_hot_lowv | tee build/crossings/lna_ff_hot_lowv.log
	signoff sim $(CROSSINGS_CONFIG) ac noise --corner ff_cold_cap_high \
	  --samples 0 --out build/crossings/lna_ff_cold_cap_high | tee build/crossings/lna_ff_cold_cap_high.log
	signoff sim $(BLOCKS_CONFIG) $(BLOCK_BENCHES) --corner ff_cold --at temp=85 --at vdd=1.62 \
	  --samples 0 --out build/crossings/blk_ff_hot_lowv | tee build/crossings/blk_ff_hot_lowv.log
	signoff sim $(BLOCKS_CROSSINGS_CONFIG) $(BLOCK_BENCHES) --corner ff_cold_cap_high \
	  --samples 0 --out build/crossings/blk_ff_cold_cap_high | tee build/crossings/blk_ff_cold_cap_high.log

gds:
	$(PYTHON_EXE) layout/lna_core.py build/gds

layout-png: gds
	$(PYTHON_EXE) layout/layout_png.py build/gds/lna_core.gds docs/lna_core.png 900

plots: gds $(VENV)/.matplotlib
	@mkdir -p build
	signoff sim signoff/lna.toml $(CHAR_BENCHES) --corner $(CHAR_CORNERS) --samples 0 -j 5 \
	  --out build/char | tee build/char.log | grep -v '^row '
	$(VENV)/bin/python tools/datasheet_plots.py build/char docs/plots
	python3 tools/datasheet_table.py build/char > build/datasheet_table.md
	@echo "wrote build/datasheet_table.md"

$(VENV)/.matplotlib:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(MATPLOTLIB)
	touch $@

clean:
	rm -rf build
