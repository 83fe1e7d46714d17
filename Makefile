# ==============================================================================
# Makefile  builds the flebit netlists, decks and sign-off runs
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG    := signoff/flebit.toml

CELLS     := flebit_halfcell flebit_precharge flebit_write_driver \
             flebit_sense_amp flebit_predecoder flebit_row_driver
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
DECKS     := benches/pattern.sp benches/bitline.sp benches/energy.sp benches/leakage.sp

export PDK_ROOT
export TMPDIR := /tmp

.PHONY: all netlists ctrl decks sim test pytest signoff margins300 clean

all: netlists ctrl decks

# ------------------------------------------------------------------------------
# Leaf cells and array
# ------------------------------------------------------------------------------

netlists: $(NETLISTS) spice/flebit_array.spice

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(@D) --netlist_filename $(@F) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*, see $(@D)/$*.log"; exit 1; }

spice/flebit_array.spice: scripts/make_array.py
	$(PYTHON) $< $@

# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

ctrl: build/ctrl/flebit_ctrl.spice

build/ctrl/flebit_ctrl.json: rtl/flebit_ctrl.sv synth/flebit_ctrl.tcl
	@mkdir -p $(@D)
	yosys -q -l build/ctrl/flebit_ctrl.yosys.log -c synth/flebit_ctrl.tcl

build/ctrl/flebit_ctrl.spice: build/ctrl/flebit_ctrl.json scripts/ctrl_netlist.py
	$(PYTHON) scripts/ctrl_netlist.py $< $@

# ------------------------------------------------------------------------------
# Whole-macro decks, generated and committed
# ------------------------------------------------------------------------------

decks: $(DECKS)

benches/%.sp: flebit/%.py flebit/stimulus.py
	$(PYTHON) -m flebit.$* deck $@

# ------------------------------------------------------------------------------
# Simulation and sign-off
# ------------------------------------------------------------------------------

sim: all
	signoff sim $(CONFIG) pattern --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: all pytest signoff

# Long mismatch runs, kept out of CI; results are recorded in the datasheet.
margins300: all
	signoff sim $(CONFIG) snm --samples 300
	signoff sim $(CONFIG) write --samples 300
	signoff sim $(CONFIG) sense --samples 300

clean:
	rm -rf build
