XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/julion_sequencer.sv
CONFIG := signoff/julion.toml
PYTHON ?= python3

.PHONY: all build netlists rtl test signoff check run clean

all: build

build: netlists rtl

netlists: $(NETLISTS)

# Many xschem runs in one second can fail without an in-memory undo buffer.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(dir $@) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

rtl: build/rtl/julion_sequencer.vvp build/rtl/synth.log

build/rtl/julion_sequencer.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

build/rtl/synth.log: $(RTL)
	@mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l $@ -p 'read_slang $(RTL); synth -top julion_sequencer; check -assert; stat'

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@start=$$(date +%s); signoff run $(CONFIG); status=$$?; \
	echo "time of $(CONFIG): $$(( $$(date +%s) - start )) s"; exit $$status

check: build test signoff

run: build
	signoff sim $(CONFIG) function --corner tt_1v80_27C --at rx=50k

clean:
	rm -rf build
