SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/bidstep.toml

RTL := rtl/bidstep_logic.sv
ICARUS_IMAGE := build/rtl/bidstep_logic.vvp
VERILATOR_LIBRARY := build/rtl/bidstep_cosim.so

.PHONY: all build convert test clean

all: convert

build: $(ICARUS_IMAGE) $(VERILATOR_LIBRARY)

$(ICARUS_IMAGE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# vlnggen names its output after the first .v file and works in the current folder
$(VERILATOR_LIBRARY): benches/bidstep_cosim.v $(RTL)
	rm -rf build/verilator
	mkdir -p build/verilator $(dir $@)
	cd build/verilator && ngspice vlnggen $(CURDIR)/benches/bidstep_cosim.v $(CURDIR)/$(RTL) > vlnggen.log 2>&1
	test -f build/verilator/bidstep_cosim.so || (tail -30 build/verilator/vlnggen.log; exit 1)
	cp build/verilator/bidstep_cosim.so $@

convert: build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/convert | tee build/convert.log
	@grep -E "^convert tt:" build/convert.log | sed -E 's/.*code_fs=([-0-9]+).*/code at +4 mV: \1/'

test: build
	$(PYTHON) -m pytest -q tests
	@echo "open items, signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d'
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
