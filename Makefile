# bloom-tank 2.4 GHz tunable LNA on SKY130.
#   make          the main job: the drawn core (make gds), then every bench at the typical corner
#                 (tt, 1.8 V, 27 C) on its extracted netlist (the schematic-only benches on the schematic),
#                 then the table of their figures
#   make check    the tests (make test: the measurement tests and make model-tb), the drawn core
#                 (make gds), the drawn cells' LEF (make lef) and antenna check (make antenna),
#                 then `signoff run` on every configuration in signoff/
#   make lef      build/lef/CELL.lef for each drawn cell (DRAWN_CELLS) from build/gds/CELL.gds,
#                 by Magic's `lef write -hide` (tools/magic_views.py; run folders build/lef/run/);
#                 signoff's lef check judges each LEF that a configuration names
#   make antenna  Magic's antenna check on each drawn cell (run folders build/antenna/CELL/):
#                 fails on any violation, an unread report or a cell whose GDS is missing
#   make blocks   each block's own short bench at tt (benches/blocks/blocks.toml, schematic)
#   make compress the compression budget (bench compress, benches/blocks/lna_compress.sp): each
#                 stage's own compression at tt and ss_hot on the schematic (it probes the core's
#                 nets), into build/signoff/cmp-tt and build/signoff/cmp-ss_hot (outside CI;
#                 docs/notes/compression-budget.md)
#   make crossings  each block's bench and the whole LNA's ac and noise at the crossings of the
#                 specification's ranges that no locked corner covers (outside CI, recorded)
#   make coil-tempco  the coils' metal-tempco sensitivity (outside CI, recorded in
#                 docs/notes/coil-tempco-sensitivity.md): each coil's R at +0.39 %/K about 27 C
#                 (benches/crossings/lna_tempco.toml); ac, noise, iso and stab at the five corners
#                 and tran at ss_hot and ss_hot_cap_low, on the extracted core
#   make char     signoff's own ac, noise, iso, p1db and nfsweep, and the low-gain mode's aclg, noiselg
#                 and p1dblg, at the five corners on the extracted core, into build/char: the runs
#                 behind the model's parameters and the datasheet
#   make plots    from those runs: docs/plots/*.png (matplotlib in build/venv) and the table of every
#                 locked row (build/datasheet_table.md)
#   make gds      the drawn core from layout/lna_core.py (one file a block under layout/, as under
#                 spice/, on layout/primitives.py): build/gds/lna_core.gds and each block
#                 alone (lna_bank.gds, which the ac bench probes, lna_cascode, lna_s2d, lna_bias;
#                 never committed), and the TR switch's cell from layout/lna_trsw.py
#                 (build/gds/lna_trsw.gds); make layout-png draws docs/lna_core.png, and
#                 docs/lna_trsw.png and docs/lna_pair.png (layout/lna_pair.py: the two cells side
#                 by side with the metal between them)
#   make model-params  the model's parameter sets: the runs of make char, fitted by
#                 tools/model_params.py into model/params/lna_<corner>.txt and, for low gain,
#                 lna_<corner>_lowgain.txt (committed; the model bench compares them with fresh
#                 transistor runs in both modes)
#   make model-tb the real-number model's self-checking bench (Verilator) on every corner's pair
#                 of parameter sets (model/params/lna_<corner>.txt with its _lowgain.txt), both
#                 modes, its refusal of each bad set or pair under tests/cases/, and the
#                 model bench's top on the example set against figures worked by hand
# Needs ngspice 45, python3 and the `signoff` command, with the SKY130 kit under PDK_ROOT.

# a failing run fails its recipe, also inside a pipe to tee
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

BENCHES := ac noise iso p1db tran stab rxtx aclg lgstep noiselg p1dblg lgsettle
SCHEMATIC_BENCHES := txsig margins noiseshare
# lna_compress.sp is the whole LNA's (bench compress of signoff/lna.toml), not a block's
BLOCK_BENCHES := $(patsubst benches/blocks/%.sp,blk_%,$(filter-out benches/blocks/lna_compress.sp,$(wildcard benches/blocks/*.sp)))
BLOCKS_CONFIG := benches/blocks/blocks.toml
CROSSINGS_CONFIG := benches/crossings/lna_crossings.toml
TEMPCO_CONFIG := benches/crossings/lna_tempco.toml
TEMPCO_BENCHES := ac noise iso stab
TEMPCO_HOT := ss_hot,ss_hot_cap_low
BLOCKS_CROSSINGS_CONFIG := benches/crossings/blocks_crossings.toml
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low
comma := ,
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# a Python with KLayout's module (klayout.db, klayout.lay)
PYTHON_EXE ?= python3

CHAR_BENCHES := ac noise iso p1db nfsweep aclg noiselg p1dblg
CHAR_CORNERS := $(MODEL_CORNERS)
VENV := build/venv
MATPLOTLIB := matplotlib==3.11.2

# the drawn cells, each with build/gds/CELL.gds: lna_core (layout/lna_core.py) and lna_trsw
# (layout/lna_trsw.py); make lef and make antenna fail plainly on one whose GDS is missing
DRAWN_CELLS := lna_core lna_trsw

.PHONY: all tt check test signoff blocks compress crossings coil-tempco gds lef antenna layout-png char model-params model-tb plots clean

all: tt

tt: gds
	@mkdir -p build
	signoff sim signoff/lna.toml $(BENCHES) --corner tt --samples 0 --out build/signoff/tt \
	  | tee build/tt.log | grep -v '^row '
	signoff sim signoff/lna.toml $(SCHEMATIC_BENCHES) --schematic --corner tt --samples 0 \
	  --out build/signoff/tt_schematic | tee build/tt_schematic.log | grep -v '^row '
	@python3 tools/results.py build/signoff/tt build/signoff/tt_schematic

check: test gds lef antenna signoff

test:
	python3 tests/run.py
	$(MAKE) --no-print-directory model-tb

# signoff/lna_core.toml names build/lef/lna_core.lef
signoff: lef
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

blocks:
	signoff sim $(BLOCKS_CONFIG) $(BLOCK_BENCHES) --corner tt --samples 0

COMPRESS_CORNERS := tt ss_hot
compress:
	@set -e; for c in $(COMPRESS_CORNERS); do \
	  signoff sim signoff/lna.toml compress --schematic --corner $$c --samples 0 \
	    --out build/signoff/cmp-$$c; done

# fast transistors hot at the low supply (passives low), and fast transistors against high passives:
# the whole LNA's ac and noise on the extracted cells, each block's bench on its schematic. As in
# make char, signoff sim exits 1 when a row misses at a corner of the run, and the tuning rows, set
# at tt alone, are judged at the crossings too: each miss is printed (the record keeps failures),
# and the recipe fails on a void run ('not measured') or any other exit
crossings:
	@mkdir -p build/crossings
	@$(call crossing_sim,$(CROSSINGS_CONFIG),ac noise,--corner ff_cold --at temp=85 --at vdd=1.62,lna_ff_hot_lowv)
	@$(call crossing_sim,$(CROSSINGS_CONFIG),ac noise,--corner ff_cold_cap_high,lna_ff_cold_cap_high)
	@$(call crossing_sim,$(BLOCKS_CONFIG),$(BLOCK_BENCHES),--corner ff_cold --at temp=85 --at vdd=1.62,blk_ff_hot_lowv)
	@$(call crossing_sim,$(BLOCKS_CROSSINGS_CONFIG),$(BLOCK_BENCHES),--corner ff_cold_cap_high,blk_ff_cold_cap_high)

# $(1) configuration, $(2) benches, $(3) corner options, $(4) the run's name under build/crossings
define crossing_sim
rc=0; signoff sim $(1) $(2) $(3) --samples 0 --out build/crossings/$(4) \
  > build/crossings/$(4).log 2>&1 || rc=$$?; cat build/crossings/$(4).log; \
grep '^row .*missed' build/crossings/$(4).log | sed 's/^/crossings: $(4): judged at a crossing: /' || true; \
if [ $$rc -gt 1 ]; then echo "crossings: signoff sim exited $$rc"; exit $$rc; fi; \
if grep -q '^row .*not measured' build/crossings/$(4).log; then \
  echo "crossings: FAIL: a run gave no value"; exit 1; fi
endef

# the coils with their metal's temperature coefficient (spice/coil_tempco.spice in the header, ahead
# of each deck's spice/coil.spice), on the extracted core: every bench of a row judged beyond tt at
# the five corners, and the transient (row main) at the two hot ones, where the coils' loss rises.
# signoff sim exits 1 both when a row misses at a corner it ran (the tuning rows, set at tt alone,
# do at the others, with the plain coils too) and when a run is void ('not measured'), so the recipe
# fails on the second alone; and every run must log that the deck's own coil was set aside
coil-tempco: gds
	@mkdir -p build/tempco
	@$(call tempco_sim,$(TEMPCO_BENCHES),$(MODEL_CORNERS),corners)
	@$(call tempco_sim,tran,$(TEMPCO_HOT),tran_hot)
	@echo "coil-tempco: every run took the coils with their tempco (build/tempco/*.log)"

# $(1) benches, $(2) corners, $(3) the run's name under build/tempco
define tempco_sim
rc=0; signoff sim $(TEMPCO_CONFIG) $(1) --corner $(2) --samples 0 -j 2 --out build/tempco/$(3) \
  > build/tempco/$(3).log 2>&1 || rc=$$?; cat build/tempco/$(3).log; \
if [ $$rc -gt 1 ]; then echo "coil-tempco: signoff sim exited $$rc"; exit $$rc; fi; \
if grep -q '^row .*not measured' build/tempco/$(3).log; then \
  echo "coil-tempco: FAIL: a run gave no value"; exit 1; fi; \
for f in $(foreach b,$(1),$(foreach c,$(subst $(comma), ,$(2)),build/tempco/$(3)/spec/$(b)/$(c)/run.log)); do \
  grep -q 'redefinition of .subckt coil, ignored' $$f 2>/dev/null || { \
    echo "coil-tempco: FAIL: $$f did not run spice/coil_tempco.spice's coil"; exit 1; }; done
endef

gds:
	$(PYTHON_EXE) layout/lna_core.py build/gds
	$(PYTHON_EXE) layout/lna_trsw.py build/gds

lef: gds
	python3 tools/magic_views.py lef $(DRAWN_CELLS)

antenna: gds
	python3 tools/magic_views.py antenna $(DRAWN_CELLS)

# the corner runs that the model's parameters and the datasheet's curves come from: signoff's own
# benches at the five corners on the extracted core. --corner puts every row at all five, so the
# rows set at tt alone (tune_low, tune_high, tune_step) are judged where the specification does
# not judge them and signoff sim exits 1 on those misses, which are printed; `signoff run` judges
# the rows at their own corners. A run that gave no figure (signoff sim exits 1 on that too and
# prints the row 'not measured') fails here, as does any other exit; the readers
# (tools/model_params.py, tools/datasheet_plots.py) fail on any run that is missing or void.
char: gds
	@mkdir -p build
	@rc=0; signoff sim signoff/lna.toml $(CHAR_BENCHES) --corner $(CHAR_CORNERS) --samples 0 -j 5 \
	  --out build/char > build/char.log 2>&1 || rc=$$?; grep -v '^row ' build/char.log; \
	grep '^row .*missed' build/char.log | sed 's/^/char: judged at a corner of this run, not a sign-off: /' || true; \
	if [ $$rc -gt 1 ]; then echo "char: signoff sim exited $$rc"; exit $$rc; fi; \
	if grep '^row .*not measured' build/char.log; then echo "char: a run gave no figure"; exit 1; fi

# the fits of those runs; the note names the commit
model-params: char
	python3 tools/model_params.py build/char model/params \
	  --note "Runs made from commit $$(git describe --always --dirty 2>/dev/null || echo unknown)."

layout-png: gds
	$(PYTHON_EXE) layout/layout_png.py build/gds/lna_core.gds docs/lna_core.png 900
	$(PYTHON_EXE) layout/lna_pair.py build/gds
	$(PYTHON_EXE) layout/layout_png.py build/gds/lna_trsw.gds docs/lna_trsw.png 900
	$(PYTHON_EXE) layout/layout_png.py build/gds/lna_pair.gds docs/lna_pair.png 900

plots: char $(VENV)/.matplotlib
	$(VENV)/bin/python tools/datasheet_plots.py build/char docs/plots
	python3 tools/datasheet_table.py build/char > build/datasheet_table.md
	@echo "wrote build/datasheet_table.md"

$(VENV)/.matplotlib:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(MATPLOTLIB)
	touch $@

model-tb:
	@mkdir -p build/model/tb build/model/meas
	verilator --binary -j 1 --Mdir build/model/tb -o lna_model_tb --top-module lna_model_tb \
	  model/lna_model.sv model/lna_model_tb.sv > build/model/tb/build.log
	@sets="$$(ls model/params/lna_*.txt 2>/dev/null | grep -v '_lowgain\.txt$$' || true)"; \
	if [ -z "$$sets" ]; then echo "model-tb: FAIL: no model/params/lna_*.txt"; exit 1; fi; \
	rc=0; for f in $$sets; do lg="$${f%.txt}_lowgain.txt"; \
	  if [ ! -f "$$lg" ]; then echo "model-tb: FAIL: $$f has no low-gain set $$lg"; rc=1; continue; fi; \
	  echo "== lna_model_tb +lna_params=$$f (and $$lg)"; \
	  build/model/tb/lna_model_tb +lna_params=$$f || rc=1; done; exit $$rc
	@for f in tests/cases/lna_model_params_bad_*.txt tests/cases/lna_model_pair_lowgain_above.txt \
	  tests/cases/no_such_params.txt; do \
	  want="cannot open"; [ ! -f $$f ] || want="$$(sed -n 's/^# expect: //p' $$f)"; \
	  if build/model/tb/lna_model_tb +lna_params=$$f > build/model/tb/bad.log 2>&1; then \
	    echo "model-tb: FAIL: $$f was accepted"; exit 1; fi; \
	  grep -qF -- "$$want" build/model/tb/bad.log || { cat build/model/tb/bad.log; \
	    echo "model-tb: FAIL: $$f stopped the model without '$$want'"; exit 1; }; \
	  echo "model-tb: refused, as it must: $$(grep -m1 -o 'lna_model: .*' build/model/tb/bad.log)"; \
	done
	verilator --binary -j 1 --Mdir build/model/meas/obj -o lna_model_meas \
	  --top-module lna_model_meas model/lna_model.sv model/lna_model_meas.sv > build/model/meas/build.log
	build/model/meas/obj/lna_model_meas +lna_params=tests/cases/lna_model_params_example.txt \
	  +verilator+quiet > build/model/meas/example.log
	@awk 'NR == FNR { if ($$1 !~ /^#/ && NF == 3) { want[$$1] = $$2; tol[$$1] = $$3; n++ } next } \
	  { lines++ } $$2 == "=" && NF == 3 { got++; \
	    if (!($$1 in want)) { bad++; print "model-tb: meas printed " $$0 ", not known"; next } \
	    if ($$3 - want[$$1] > tol[$$1] || want[$$1] - $$3 > tol[$$1]) { bad++; \
	      print "model-tb: meas " $$0 " (want " want[$$1] " +/- " tol[$$1] ")" } } \
	  END { if (bad || got != n || lines != n) { print "model-tb: FAIL: meas on the example set"; \
	    exit 1 } print "model-tb: meas on the example set: " got " figures as worked by hand" }' \
	  tests/cases/lna_model_meas_example.txt build/model/meas/example.log

clean:
	rm -rf build
