# bloom-tank 2.4 GHz tunable LNA on SKY130.
#   make          the main job: every bench at the typical corner (tt, 1.8 V, 27 C, schematic),
#                 then the table of their figures
#   make check    the measurement tests, then `signoff run` on every configuration in signoff/
#   make blocks   each block's own short bench (plain ngspice, tt)
#   make gds      the drawn core from layout/lna_core.py: build/gds/lna_core.gds, lna_bank.gds,
#                 lna_cascode.gds (never committed); make layout-png draws docs/lna_core.png
# Needs ngspice 45, python3 and the `signoff` command, with the SKY130 kit under PDK_ROOT.

BENCHES := ac noise iso txsig p1db tran stab
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# a Python with KLayout's module (klayout.db, klayout.lay)
PYTHON_EXE ?= python3

.PHONY: all tt check test signoff blocks gds layout-png clean

all: tt

tt:
	@mkdir -p build
	@set -e; for b in $(BENCHES); do \
	  signoff sim signoff/lna.toml $$b --corner tt --samples 0 | tee build/tt.$$b.log | grep -v '^row ' ; \
	done
	@python3 tools/results.py $(addprefix build/signoff/lna.sim.,$(BENCHES))

check: test signoff

test:
	python3 tests/run.py

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

blocks:
	@set -e; for d in benches/blocks/*_tb.sp; do echo "== $$d"; ngspice -b $$d 2>&1 | grep ' = ' ; done

gds:
	$(PYTHON_EXE) layout/lna_core.py build/gds

layout-png: gds
	$(PYTHON_EXE) layout/layout_png.py build/gds/lna_core.gds docs/lna_core.png 900

clean:
	rm -rf build
