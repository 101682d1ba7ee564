SHELL := /bin/bash
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/bidstep.toml

PYTHON_LAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
EXTRA := benches/extra_runs.toml
CROSSINGS := ff_hot_low_supply,ss_cold_high_supply,ss_hot_low_rc,ff_cold_high_rc
CROSSING_BENCHES := bias_block preamp_block comparator_transfer ramp_block core startup vtoi_loop convert
LINEARITY_CORNERS := tt ss ff

RTL := rtl/bidstep_logic.sv
ICARUS_IMAGE := build/rtl/bidstep_logic.vvp
BLOCKS := slope_core preamp bias input_mux
BLOCK_CONFIGS := $(BLOCKS:%=signoff/%.toml)
LAYOUTS := $(BLOCKS:%=build/layout/%.gds)
PICTURES := $(BLOCKS:%=build/layout/%.png)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout picture convert test cpu-table powerup chop chop-mismatch fine fine-zero fine-agreement fine-switch crossings flow linearity plots clean

all: convert

build: $(ICARUS_IMAGE) $(LAYOUTS) $(PICTURES)

layout: $(LAYOUTS)

build/layout/slope_core.gds: layout/comparator.tcl layout/ramp.tcl layout/pedestal.tcl

# magic exits 0 whatever the script does, so the script writes the GDS last and the rule checks for it
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -f $@ || (tail -30 build/layout/$*.log; exit 1)

build/layout/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_LAYOUT) layout/picture.py $< $@

# the committed pictures in doc/ are these files, copied
picture: $(PICTURES)
	for block in $(BLOCKS); do cp build/layout/$$block.png doc/$${block}_layout.png || exit 1; done

$(ICARUS_IMAGE): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

convert: build
	$(SIGNOFF) sim $(EXTRA) convert --corner tt --out build/convert | tee build/convert.log
	@grep -E "^convert tt:" build/convert.log | sed -E 's/.*code_fs=([-0-9]+).*/code at +4 mV: \1/'

test: build
	$(PYTHON) -m pytest -q tests
	@echo "open items, signoff/pending:"
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@grep -v '^#' signoff/pending | sed '/^ *$$/d' | grep . || echo "  none"
	# bash's time gives each configuration's CPU for the README's table
	export TIMEFORMAT="CPU of the run: %U s user, %S s system, %R s wall"; \
	for config in $(BLOCK_CONFIGS) $(CONFIG); do echo "signoff run $$config"; time $(SIGNOFF) run $$config || exit 1; done

# after make test: each bench's CPU minutes at each corner, for the README's table
cpu-table:
	$(PYTHON) doc/cpu_table.py build/signoff

# outside CI: conversions after a 10 us supply ramp at ss
powerup: build
	$(SIGNOFF) sim $(EXTRA) powerup --corner ss --out build/powerup | tee build/powerup.log

# outside CI: the chop bench at tt and ff, and its first pair's residual over 6 mismatch samples at ss
chop: build
	$(SIGNOFF) sim $(EXTRA) chop --corner tt,ff --samples 0 --out build/chop | tee build/chop.log

chop-mismatch: build
	$(SIGNOFF) sim $(EXTRA) chop --corner ss --samples 6 --out build/chop_mismatch | tee build/chop_mismatch.log

# outside CI: fine mode's code at +4 mV at tt and ff, its first conversion at 0 mV at every corner,
# the model against transistor conversions at -3 and +3 mV at tt, and the conversions after fine
# rises and falls at ss
fine: build
	$(SIGNOFF) sim $(EXTRA) fine --corner tt,ff --out build/fine | tee build/fine.log

fine-zero: build
	$(SIGNOFF) sim $(EXTRA) fine_zero --corner tt,ss,ff --out build/fine_zero | tee build/fine_zero.log

fine-agreement: build
	$(SIGNOFF) sim $(EXTRA) fine_agreement --corner tt --out build/fine_agreement | tee build/fine_agreement.log

fine-switch: build
	$(SIGNOFF) sim $(EXTRA) fine_switch --corner ss --out build/fine_switch | tee build/fine_switch.log

# outside CI: each block's shortest bench at the crossings of the ranges
crossings: build
	$(SIGNOFF) sim $(EXTRA) $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings | tee build/crossings.log

# the logic through the stock OpenROAD flow, as the bench flow runs it
flow:
	flow/run.sh build/flow

# outside CI: the model's transfer and INL at each corner, one corner at a time, for the datasheet
linearity: $(LAYOUTS)
	mkdir -p build/linearity
	for corner in $(LINEARITY_CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/linearity/$$corner > build/linearity/$$corner.log 2>&1; \
		status=$$?; cat build/linearity/$$corner.log; test $$status -eq 0 || exit 1; \
		cp build/linearity/$$corner/spec/model/$$corner/transfer.csv build/linearity/transfer_$$corner.csv || exit 1; \
		cp build/linearity/$$corner/spec/model/$$corner/inl.csv build/linearity/inl_$$corner.csv || exit 1; \
	done

# outside CI, with matplotlib: the datasheet's plots from the last make test (its bench model
# gives the INL curves; --linearity build/linearity takes those of make linearity instead)
plots:
	$(PYTHON) doc/plots.py --run build/signoff/bidstep --linearity build/signoff/bidstep/spec/model --out doc/plots

clean:
	rm -rf build
