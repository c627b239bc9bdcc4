# ----------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of bobsled-pulse
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlist layout extracted layout-plot frame test signoff crossings clean

all: netlist layout extracted

# ----------------------------------------------------------------------------
# Netlists from the leaf schematics
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem in batch needs a .xschem folder in HOME, and undo kept in memory
# so that runs started in the same second do not collide. Every netlist
# depends on every schematic, because xschem copies a child cell (such as
# driver_unit) into its parent's netlist.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout of the driver
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/driver.gds

# Magic reports a script error and still exits 0, so the log is checked.
# Magic writes rppd without EXTBlock, which is added to both GDS files.
build/layout/driver.gds: layout/driver.tcl tools/gds_extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/driver.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -q 'Error parsing' build/layout/magic.log || { grep 'Error parsing' build/layout/magic.log; rm -f $@; exit 1; }
	$${PYTHON_EXE:-python3} tools/gds_extblock.py build/layout/driver_unit.gds $@
	@test -s $@ && grep '^driver\|^unit' build/layout/magic.log

# The chain benches simulate the drawn driver from Magic's extraction, with
# the fingers of each device merged (bobsled/fingers.py), because one device
# a finger made every chain run about 20 times slower.
extracted: build/extracted/driver_merged.spice

build/extracted/driver_merged.spice: build/layout/driver.gds $(NETLISTS) bobsled/fingers.py
	signoff extract signoff/driver.toml driver
	$(PYTHON) -m bobsled.fingers build/extracted/driver.spice $@

layout-plot: build/layout/driver.gds
	$${PYTHON_EXE:-python3} tools/layout_png.py build/layout/driver.gds driver doc/driver_layout.png 1600

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps build/layout/driver.gds
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Main job: the 10-bit frame at typical
# ----------------------------------------------------------------------------

FRAME_RUN := build/signoff/tx.sim.frame/spec/frame/tt

frame: deps netlist extracted
	signoff sim signoff/tx.toml frame --corner tt
	$(PYTHON) -m bobsled.plot $(FRAME_RUN)/frame.raw build/frame_tt.png \
	  --title "frame 0110001011, LSB first, tt, schematic"
	@echo "plot: build/frame_tt.png"

signoff: netlist
	signoff run signoff/tx.toml

# ----------------------------------------------------------------------------
# Pulse and detector benches at the crossings of the ranges (outside CI)
# ----------------------------------------------------------------------------

CROSSINGS := ss_hot,ff_hot_lowv,ff_cold,tt_bcs,tt_wcs
BLOCKS    := pulse detect

# One call a bench: signoff runs its corners side by side, and a second call
# of the same bench would empty the first one's folder.
crossings: netlist extracted
	@mkdir -p build/crossings
	@for bench in $(BLOCKS); do \
	  signoff sim benches/blocks.toml $$bench --corner $(CROSSINGS) \
	    > build/crossings/$$bench.log 2>&1; \
	  grep -E "^$$bench [a-z_]+:|^row " build/crossings/$$bench.log; \
	done

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Test sequencer: Icarus benches and the OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: logic flow

logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic $(PYTHON) -m bobsled.logic

flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Typical curves and table of the datasheet from a CI build folder
# ----------------------------------------------------------------------------

CURVES_BUILD ?= build
SHEET_RUN    ?= the sign-off run in $(CURVES_BUILD)

.PHONY: datasheet-curves datasheet-table

datasheet-curves:
	$(PYTHON) -m bobsled.curves $(CURVES_BUILD) doc

datasheet-table:
	$(PYTHON) -m bobsled.sheet $(CURVES_BUILD) --run "$(SHEET_RUN)"

# ----------------------------------------------------------------------------
# Long random frame through the model, against the FCC mask (outside CI)
# ----------------------------------------------------------------------------

.PHONY: longframe

MODEL_RUN    := build/signoff/tx.sim.model/spec/model/tt
MODEL_PARAMS := $(MODEL_RUN)/model.params

# The model's parameters come from the model bench at tt.
$(MODEL_PARAMS): $(NETLISTS) build/extracted/driver_merged.spice bobsled/model.py model/bobsled_tx.sv
	signoff sim signoff/tx.toml model --corner tt

longframe: $(MODEL_PARAMS) model/frame_bench.sv bobsled/longframe.py
	$(PYTHON) -m bobsled.longframe $(MODEL_PARAMS) build/longframe doc/longframe.png

# ----------------------------------------------------------------------------
# Tester procedure on the model with a slow threshold source (outside CI)
# ----------------------------------------------------------------------------

.PHONY: procedure

procedure:
	$(PYTHON) -m bobsled.procedure tb/model_tt.params build/procedure
