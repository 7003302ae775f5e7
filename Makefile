IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
SIGNOFF ?= signoff
XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES = tap_string bias switch_supply ota composite_resistor ramp ramp_capacitor comparator sr_latch clock_driver power_switch
GENERATED = cells/composite_resistor.sch cells/tap_string.sch cells/comparator.sch
NETLISTS = $(LEAVES:%=build/cells/%.spice)
DRAWN = ota ramp_capacitor composite_resistor comparator
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup cells layout layout-pictures crossings comparator-corners trim-mismatch check-generated trim test qualifier qualifier-gates qualifier-test signoff block-area plots integration model

all: cells layout qualifier

# SET-UP
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LEAF NETLISTS
# Two schematics are typed out by scripts; xschem makes every netlist.
cells: $(NETLISTS)

cells/%.sch: cells/%.py cells/sheet.py
	$(PYTHON) $<

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D)
	$(XSCHEM) -q -x -n -s -o $(@D) --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" $< > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*" >&2; cat $(@D)/$*.log; exit 1; }

# LAYOUT
# Each block is drawn by its own Magic script, which writes the GDS named last on its command line.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< $(CURDIR)/$@ > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; tail -20 $(@D)/$*.log; exit 1; }

check-generated:
	for script in $(GENERATED:.sch=.py); do $(PYTHON) $$script; done
	git diff --exit-code -- $(GENERATED)

# MAIN JOB AND TESTS
trim: setup cells layout qualifier
	$(SIGNOFF) sim signoff/festrimclock.toml trim --corner tt

model: setup cells layout
	$(SIGNOFF) sim signoff/festrimclock.toml model --corner tt

test: setup cells qualifier-test build/integration/festrimclock_tb.spice
	$(PYTHON) -m pytest -q tests

signoff: setup cells layout qualifier
	$(SIGNOFF) run signoff/festrimclock.toml

# WAKE-UP QUALIFIER
qualifier: build/wakeup_qualifier.vvp build/qualifier_cosim.spice qualifier-gates

build/wakeup_qualifier.vvp: rtl/wakeup_qualifier.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s wakeup_qualifier -o $@ $<

# A copy for runs by hand. ngspice lowers the case of sim_args, so a root with
# capitals cannot be written into it. The wakeup bench is not affected, since
# it compiles its own .vvp into its run folder and points at it by a relative
# path.
build/qualifier_cosim.spice: spice/qualifier_cosim.spice build/wakeup_qualifier.vvp
	@case "$(CURDIR)" in *[A-Z]*) echo "$(CURDIR) has capitals, which ngspice would lower in sim_args" >&2; exit 1;; esac
	sed '/^\.model/s|\$$ROOT|$(CURDIR)|g' $< > $@

build/wakeup_qualifier_tb.vvp: rtl/wakeup_qualifier.sv rtl/wakeup_qualifier_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s wakeup_qualifier_tb -o $@ $^

qualifier-test: build/wakeup_qualifier_tb.vvp
	$(VVP) -n $< > build/wakeup_qualifier_tb.log
	cat build/wakeup_qualifier_tb.log
	grep -q '^failures = 0$$' build/wakeup_qualifier_tb.log
	grep -q '^unknown_outputs = 0$$' build/wakeup_qualifier_tb.log

# GATE-LEVEL QUALIFIER
# The stock OpenROAD flow places, routes and times the qualifier, and its
# final netlist is the one that the supply bench simulates on the kit's cell
# SPICE. The wakeup_gates bench synthesises its own netlist with yosys.
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
FLOW_RESULTS = build/flow/results/sky130hd/wakeup_qualifier/base

qualifier-gates: build/qualifier_gates.spice

$(FLOW_RESULTS)/6_final.v: rtl/wakeup_qualifier.sv flow/run.sh flow/config.mk flow/wakeup_qualifier.sdc flow/corner_slack.tcl
	rm -rf build/flow
	flow/run.sh build/flow

build/qualifier_gates.spice: $(FLOW_RESULTS)/6_final.v synth/gate_spice.py
	$(PYTHON) synth/gate_spice.py --source "rtl/wakeup_qualifier.sv through the stock OpenROAD flow (flow/run.sh)" $< $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@

# SWEEPS OUTSIDE CI
# Their results are recorded in doc/notes/crossings.rst and doc/notes/mismatch_trim.rst.
crossings: setup cells layout qualifier
	$(PYTHON) sweeps/crossings.py

# The comparator at the five process corners over the whole range of
# temperature and supply, alone and in the macro's bench. Recorded in
# doc/notes/crossings.rst.
COMPARATOR_SWEEP = --corner tt,slow,fast,sf,fs --samples 0 --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 -j 4

comparator-corners: setup cells layout
	$(SIGNOFF) sim sweeps/comparator_corners.toml comparator_alone $(COMPARATOR_SWEEP) --out build/comparator_corners/alone
	$(SIGNOFF) sim sweeps/process_corners.toml comparator $(COMPARATOR_SWEEP) --out build/comparator_corners/macro

trim-mismatch: setup cells layout qualifier
	$(SIGNOFF) sim sweeps/mismatch.toml trim --corner tt --samples 5 --out build/mismatch -j 4

# LAYOUT PICTURES (committed under doc/plots; KLayout's Python module is needed)
PICTURE_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-pictures: layout
	for cell in $(DRAWN); do $(PICTURE_PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; done

# DATASHEET FIGURES
# The plots read the run folders of the last whole signoff run.
block-area: layout
	$(PICTURE_PYTHON) tools/block_area.py $(LAYOUTS)

plots:
	$(PYTHON) tools/plots.py

# INTEGRATION EXAMPLE
# The testbench schematic places the macro's symbol; xschem finds it in cells/.
build/integration/festrimclock_tb.spice: cells/festrimclock_tb.sch cells/festrimclock.sym
	@mkdir -p $(@D)
	$(XSCHEM) -q -x -n -s -o $(@D) --rcfile $(XSCHEMRC) --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" $< > $(@D)/festrimclock_tb.log 2>&1 || { cat $(@D)/festrimclock_tb.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol was not found" >&2; exit 1; }

integration: cells qualifier build/integration/festrimclock_tb.spice
	cd build/integration && ngspice -b ../../benches/integration.sp
