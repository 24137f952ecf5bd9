PYTHON  ?= python3
PYTHON_EXE ?= python3
MAGIC   ?= magic
NGSPICE ?= ngspice
SIGNOFF ?= signoff

COSIM := build/cosim/vref_trim_cosim.so
RTL   := rtl/vref_trim.sv rtl/vref_trim_cosim.sv

.PHONY: all cosim ladder layout extracted layout-png trim signoff unit test blocks crossings clean \
        flow model-params model-record coverage-yield datasheet-plots

all: cosim ladder layout extracted

# TRIM LOGIC FOR D_COSIM
# vlnggen names its library after a .v source, so the .sv build comes out
# as a bare ".so" and is renamed.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) vlnggen -- --top-module vref_trim_cosim \
	  $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# GENERATED LADDER NETLIST
# Always typed out again from its generator, so a build never runs a stale copy.
ladder:
	$(PYTHON) circuits/gen_ladder.py

# DRAWN BLOCKS
# Magic draws each block from the kit's device generators into
# build/layout/CELL_magic.gds; resistor_layers.py then adds the resistor
# marker layers that Magic does not write.
DRAWN   := vref_core vref_ladder
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

# Magic exits 0 after a Tcl error in batch, so its GDS is removed first and
# must exist afterwards.
build/layout/%.gds: layout/%.tcl layout/resistor_layers.py
	mkdir -p build/layout
	rm -f build/layout/$*_magic.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s build/layout/$*_magic.gds || { tail -20 build/layout/$*.log; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py build/layout/$*_magic.gds $@

build/layout/vref_ladder.gds: layout/vref_ladder_sizes.tcl

# EXTRACTED NETLISTS FOR THE WHOLE-CIRCUIT BENCHES
# signoff extracts each drawn block (C only); ground_coupling.py lumps the
# coupling capacitors to ground, which keeps the long transients of
# signoff/vref.toml within CI's time. The blocks' own configurations
# simulate Magic's netlist as it is, the ladder's with wire resistance, so
# its C-only netlist is asked for here.
EXTRACT_VARS_vref_ladder := -D parasitics=c

extracted: $(addprefix build/extracted/,$(addsuffix _grounded.spice,$(DRAWN)))

build/extracted/%_grounded.spice: build/layout/%.gds circuits/%.sp layout/ground_coupling.py
	$(SIGNOFF) extract signoff/$*.toml $* $(EXTRACT_VARS_$*)
	$(PYTHON) layout/ground_coupling.py build/extracted/$*.spice $@

# LAYOUT PICTURES FOR THE DATASHEET
# Committed in doc/img, made from the built GDS by layout/layout_png.py.
layout-png: layout
	mkdir -p doc/img
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) layout/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; \
	done

# MAIN JOB: WHOLE-CIRCUIT TRIM AT TYPICAL
trim: all
	$(SIGNOFF) sim signoff/vref.toml search --corner tt --samples 0

# SIGN-OFF AND TESTS
signoff: all
	for config in signoff/vref.toml signoff/vref_core.toml signoff/vref_ladder.toml; do \
	  $(SIGNOFF) run $$config || exit 1; \
	done

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: all
	$(PYTHON) tests/run_all.py

clean:
	rm -rf build

# BLOCK BENCHES OF THE FIRST CUT
BLOCK_BENCHES := ladder_codes level_shifter comparator
blocks: all
	for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim benches/dev/blocks.toml $$bench --corner tt || exit 1; \
	done

# CROSSINGS OF THE SPECIFICATION'S RANGES
# Outside CI. Writes doc/crossings.md, failures included.
crossings: all
	$(PYTHON) benches/dev/crossings.py

# TRIM LOGIC THROUGH THE STOCK OPENROAD FLOW
# The flow bench of signoff/vref.toml, alone; results in build/flow.
flow:
	$(PYTHON) benches/flow.py

# MODEL PARAMETERS FOR THE LOGIC BENCH
# The model bench's fit at tt, copied into tests/cases for the logic bench.
model-params: all
	$(SIGNOFF) sim signoff/vref.toml model --corner tt --samples 0 --out build/model-params
	cp build/model-params/spec/model/tt/model_params.txt tests/cases/model_params_tt.txt

# 1,000-PART MODEL RECORD
# Outside CI. The model bench over the 20 fixed-seed mismatch samples at tt,
# then 1,000 model parts trimmed by the trim logic; writes doc/model_record.md.
model-record: all
	$(SIGNOFF) sim benches/dev/record.toml model --corner tt --samples 20 -j 2 --out build/record/sim
	$(PYTHON) benches/dev/model_record.py

# COVERAGE YIELD AT THE SHEET SPLIT
# Outside CI, about 30 minutes on 3 cores. Model fits over a mismatch run
# and a grid of the two sheets at each MOS corner, then 10,000 model parts a
# corner trimmed by the trim logic; writes doc/coverage_yield.md.
coverage-yield: all
	$(PYTHON) benches/dev/coverage_yield.py

# DATASHEET CURVES
# Outside CI. matplotlib is installed here when missing; the histogram needs
# make model-record first.
datasheet-plots: all
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim signoff/vref.toml trim --samples 0 --out build/datasheet/trim
	$(SIGNOFF) sim signoff/vref.toml startup search --corner tt --samples 0 --out build/datasheet/tt
	$(PYTHON) benches/dev/datasheet_plots.py
