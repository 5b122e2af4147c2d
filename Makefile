PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python
# benches' post scripts run python3 from PATH, so the environment's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/strumdac.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := strumdac_inv strumdac_tg strumdac_biasamp strumdac_biasamp_n strumdac_wellamp_n
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CTRL := build/ctrl/strumdac_ctrl.spice

LVS := build/lvs/strumdac_amp.spice
LVS_GAIN := build/lvs/strumdac_gain.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv netlists ctrl logic flow layout picture function test signoff mismatch cases decks clean model model-settling model-yield trim-sweep

all: venv netlists ctrl layout model

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/strumdac_inv.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@test -s $@

ctrl: $(CTRL)

build/ctrl/strumdac_ctrl.v: rtl/strumdac_ctrl.sv synth/strumdac_ctrl.ys
	@mkdir -p build/ctrl
	@test -f $(LIBERTY) || { echo "no liberty at $(LIBERTY)"; exit 1; }
	ln -sf $(LIBERTY) build/ctrl/cells.lib
	yosys -q -s synth/strumdac_ctrl.ys

$(CTRL): build/ctrl/strumdac_ctrl.v scripts/ctrl_to_spice.py | venv
	$(PYTHON) scripts/ctrl_to_spice.py

# the logic's testbench and reset test in Icarus, on the RTL and the synthesised netlist
logic: build/ctrl/strumdac_ctrl.v
	python3 scripts/logic_bench.py

# the stock OpenROAD flow on the synthesised netlist, into build/flow
flow: build/ctrl/strumdac_ctrl.v
	flow/run.sh

layout: build/layout/strumdac_amp.gds $(LVS) build/layout/strumdac_string.gds build/layout/strumdac_gain.gds $(LVS_GAIN)

# an extracted kit mosfet under m= would give all its copies one mismatch draw, so the build
# refuses it and removes the layout
build/layout/strumdac_amp.gds: layout/strumdac_amp.tcl layout/merged_extraction.tcl scripts/merge_fingers.py | venv
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_amp.tcl > build/layout/magic.log 2>&1
	@grep "strumdac_amp:" build/layout/magic.log
	@test -s $@ && test -s build/layout/strumdac_amp.spice
	$(PYTHON) scripts/merge_fingers.py --check build/layout/strumdac_amp.spice || { rm -f $@; exit 1; }

build/layout/strumdac_string.gds: layout/strumdac_string.tcl layout/merged_extraction.tcl scripts/merge_fingers.py | venv
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_string.tcl > build/layout/strumdac_string.log 2>&1
	@grep "strumdac_string:" build/layout/strumdac_string.log
	@test -s $@ && test -s build/layout/strumdac_string.spice
	$(PYTHON) scripts/merge_fingers.py --check build/layout/strumdac_string.spice || { rm -f $@; exit 1; }

# the gain network reads its unit lengths from its schematic
build/layout/strumdac_gain.gds: layout/strumdac_gain.tcl spice/strumdac_gain.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_gain.tcl > build/layout/magic_gain.log 2>&1
	@grep "strumdac_gain:" build/layout/magic_gain.log
	@test -s $@

$(LVS_GAIN): spice/strumdac_gain.spice
	@mkdir -p build/lvs
	cp $< $@

# the drawn cell's schematic: leaves, then the levels above
$(LVS): $(NETLISTS) spice/strumdac_ota.spice spice/strumdac_bias.spice spice/strumdac_amp.spice
	@mkdir -p build/lvs
	cat $(NETLISTS) spice/strumdac_ota.spice spice/strumdac_bias.spice spice/strumdac_amp.spice > $@

picture: build/layout/strumdac_amp.gds build/layout/strumdac_string.gds build/layout/strumdac_gain.gds | venv
	$(PYTHON_EXE) scripts/layout_png.py build/layout/strumdac_amp.gds doc/img/strumdac_amp_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/strumdac_string.gds doc/img/strumdac_string_layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/strumdac_gain.gds doc/img/strumdac_gain_layout.png

# the offset trims read their devices and unit lengths from their schematics
layout: build/layout/strumdac_trim.gds build/layout/strumdac_trim_fast.gds

picture: doc/img/strumdac_trim_layout.png

doc/img/strumdac_trim_layout.png: build/layout/strumdac_trim.gds | venv
	$(PYTHON_EXE) scripts/layout_png.py $< $@

build/layout/strumdac_trim.gds: layout/strumdac_trim.tcl spice/strumdac_trim.spice layout/merged_extraction.tcl scripts/merge_fingers.py | venv
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_trim.tcl > build/layout/magic_trim.log 2>&1
	@grep "strumdac_trim:" build/layout/magic_trim.log
	@test -s $@ && test -s build/layout/strumdac_trim.spice
	$(PYTHON) scripts/merge_fingers.py --check build/layout/strumdac_trim.spice || { rm -f $@; exit 1; }

build/layout/strumdac_trim_fast.gds: layout/strumdac_trim_fast.tcl layout/strumdac_trim.tcl spice/strumdac_trim_fast.spice layout/merged_extraction.tcl scripts/merge_fingers.py | venv
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_trim_fast.tcl > build/layout/magic_trim_fast.log 2>&1
	@grep "strumdac_trim_fast:" build/layout/magic_trim_fast.log
	@test -s $@ && test -s build/layout/strumdac_trim_fast.spice
	$(PYTHON) scripts/merge_fingers.py --check build/layout/strumdac_trim_fast.spice || { rm -f $@; exit 1; }

# the selector: its layout with the extracted netlist that the benches simulate (fingers
# joined into nf devices), its LVS netlist and its picture
SELECTOR_LVS := build/lvs/strumdac_selector.spice

layout: build/layout/strumdac_selector.gds $(SELECTOR_LVS)

build/layout/strumdac_selector.gds: layout/strumdac_selector.tcl layout/merged_extraction.tcl scripts/merge_fingers.py | venv
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/strumdac_selector.tcl > build/layout/strumdac_selector.log 2>&1
	@grep "strumdac_selector:" build/layout/strumdac_selector.log
	@test -s $@ && test -s build/layout/strumdac_selector.spice
	$(PYTHON) scripts/merge_fingers.py build/layout/strumdac_selector.spice || { rm -f $@; exit 1; }

$(SELECTOR_LVS): build/xschem/strumdac_tg.spice spice/strumdac_selector.spice
	@mkdir -p build/lvs
	cat $^ > $@

picture: doc/img/strumdac_selector_layout.png

doc/img/strumdac_selector_layout.png: build/layout/strumdac_selector.gds | venv
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# main job: the whole macro at the typical corner
function: all
	signoff sim $(CONFIG) function --corner typical

test: venv
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs them, side by side; each one's log and CPU time go to build/logs
signoff: all
	@rm -rf build/logs && mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( /usr/bin/time -v -o build/logs/$$name.time signoff run $$config > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		test "$$(cat build/logs/$$name.rc)" = 0 || status=1; \
	done; \
	echo "== CPU time"; $(PYTHON) scripts/cpu_table.py build/signoff build/logs || status=1; \
	exit $$status

# offset, linearity and the transfer errors over 40 fixed-seed mismatch samples at the three corners, too long for CI
mismatch: all
	@mkdir -p build/mismatch
	@for corner in typical slow fast; do \
		for bench in offset linearity; do \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 40 > build/mismatch/$$bench.$$corner.log 2>&1 || exit 1; \
			grep '^row' build/mismatch/$$bench.$$corner.log; \
		done; \
		signoff sim $(CONFIG) transfer --corner $$corner --samples 40 --at fast=0,1 > build/mismatch/transfer.$$corner.log 2>&1 || exit 1; \
		grep ' mismatch:' build/mismatch/transfer.$$corner.log | sed 's/: .*zero_signed_lsb=/: zero_signed_lsb=/'; \
	done

# the trim bench over two more seeds of 40 samples at the three corners, too long for CI
trim-sweep: all
	@mkdir -p build/trim
	@for seed in 2 3; do \
		for corner in typical slow fast; do \
			signoff sim $(CONFIG) trim --corner $$corner --samples 40 --seed $$seed \
				--out build/trim/$$corner.$$seed -j 2 > build/trim/$$corner.$$seed.log 2>&1 || exit 1; \
			grep '^row' build/trim/$$corner.$$seed.log; \
		done; \
	done

# behavioural model; the two modes' runs may build it at once, so the file is moved in whole
model: build/model/strumdac.osdi

# openvaf names its object files after the output, so each build gets its own stem to let
# parallel bench runs compile at once
build/model/strumdac.osdi: model/strumdac.va
	@mkdir -p build/model
	openvaf $< -o $(@:.osdi=).$$$$.osdi && mv $(@:.osdi=).$$$$.osdi $@

# model against transistor settling at the three corners, both modes
model-settling: all model
	$(PYTHON) -m model.settling

# model INL over 1000 string-mismatch draws a mode, slow corner
model-yield: all model
	$(PYTHON) -m model.mismatch

cases: venv
	$(PYTHON) tests/cases/make_cases.py

decks: venv
	$(PYTHON) benches/make_function_deck.py

clean:
	rm -rf build
