PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff

COSIM := build/cosim/vref_trim_cosim.so
RTL   := rtl/vref_trim.sv rtl/vref_trim_cosim.sv

.PHONY: all cosim ladder trim signoff unit test blocks clean

all: cosim ladder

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

# MAIN JOB: WHOLE-CIRCUIT TRIM AT TYPICAL
trim: all
	$(SIGNOFF) sim signoff/vref.toml search --corner tt --samples 0

# SIGN-OFF AND TESTS
signoff: all
	$(SIGNOFF) run signoff/vref.toml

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
