XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/julion_sequencer.sv
CONFIG := signoff/julion.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all build netlists rtl test signoff check run clean

all: build

build: netlists rtl layout core-schematic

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

# Every configuration runs whole, even after one of them fails.
signoff: build
	@status=0; for config in $(CONFIGS); do \
		start=$$(date +%s); signoff run $$config || status=1; \
		echo "time of $$config: $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

check: build test signoff

run: build
	signoff sim $(CONFIG) function --corner tt_1v80_27C --at rx=50k

clean:
	rm -rf build

# EXCITATION CORE LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := ofa_pfet ofa_nfet chopper reset_switches

.PHONY: layout core-schematic layout-plot

layout: build/layout/excitation_core.gds build/core/excitation_core.merged.spice

# Magic's batch run ends with status 0 even after a Tcl error, so its log is read.
build/layout/excitation_core.gds: layout/excitation_core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^LAYOUT DONE' build/layout/magic.log && test -s $@ || \
		{ grep -m1 -A3 '^LAYOUT FAILED' build/layout/magic.log || tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# The drawn core carries its own parasitics, so the estimated wire loads are left out.
core-schematic: build/core/excitation_core.spice

build/core/excitation_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/excitation_core.spice
	@mkdir -p $(dir $@)
	cat $(CORE_CELLS:%=build/xschem/%.spice) > $@.tmp
	awk '/^\* ESTIMATED WIRE LOADS/ { skip = 1 } /^\.ends/ { skip = 0 } !skip' spice/excitation_core.spice >> $@.tmp
	@grep -q '^\.ends excitation_core' $@.tmp || { echo "no .ends in $@"; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# The whole-circuit benches simulate the extracted core with its parallel fingers
# merged (layout/merge_fingers.py): Magic's netlist as `signoff extract` writes it,
# 133 transistors in 31 instances, each run about a third shorter.
build/core/excitation_core.merged.spice: build/layout/excitation_core.gds build/core/excitation_core.spice layout/merge_fingers.py
	@mkdir -p $(dir $@)
	rm -f build/extracted/excitation_core.spice
	signoff extract signoff/excitation_core.toml excitation_core
	$(PYTHON) layout/merge_fingers.py build/extracted/excitation_core.spice $@

layout-plot: doc/excitation_core_layout.png

doc/excitation_core_layout.png: build/layout/excitation_core.gds layout/plot_layout.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py $< $@

# CROSSINGS
# Kept out of check, because CI must not run the crossing corners.
.PHONY: crossings
crossings: build
	$(PYTHON) crossings/run_crossings.py -j 2

# SEQUENCER FLOW
.PHONY: flow-plot
flow-plot: doc/sequencer_layout.png

doc/sequencer_layout.png: build/flow/results/sky130hd/julion_sequencer/base/6_final.odb flow/plot_layout.tcl
	QT_QPA_PLATFORM=offscreen openroad -no_init -exit flow/plot_layout.tcl > build/flow/plot_layout.log 2>&1
	$(PYTHON) -c "from PIL import Image; Image.open('$@').convert('RGB').quantize(colors=32).save('$@', optimize=True)"

# SIMULATOR TOLERANCE
# Kept out of check: the function bench at four tolerances, two runs at a time.
.PHONY: tolerance
tolerance: build
	$(PYTHON) benches/tolerance.py --bench function --corner ss_1v62_0C --at rx=10k -j 2

# DATASHEET PLOTS
# Outside check: each plot reruns the benches it shows, at the corners that it names.
.PHONY: plots ratio-plot
plots: build
	signoff sim $(CONFIG) drive_start --corner tt_1v80_27C --out build/plots/drive_start
	$(PYTHON) plots/datasheet_plots.py drive build/plots/drive_start/spec/drive_start/tt_1v80_27C --output doc/drive_start.png
	signoff sim $(CONFIG) ofa_loop --at rref=10k,31.6k,100k,316k,1meg -j 2 --out build/plots/ofa_loop
	$(PYTHON) plots/datasheet_plots.py margins build/plots/ofa_loop/spec/ofa_loop --output doc/ofa_margins.png

# The transistor points are the function runs of the last `make signoff`.
ratio-plot: doc/model_sweep.md
	$(PYTHON) plots/datasheet_plots.py ratio doc/model_sweep.md build/signoff/julion/spec/function --output doc/ratio_error.png

# MODEL SWEEP
# Kept out of check, because its records are too long for CI. It needs matplotlib.
.PHONY: model-sweep
model-sweep: build
	$(PYTHON) model/sweep.py
