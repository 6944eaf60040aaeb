# ============================================================================
# Makefile                jasrf-layout-kit views, tests and sign-off
# ============================================================================

SHELL    := bash
PYTHON   ?= $(or $(PYTHON_EXE),python3)
KITROOT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech
MAGICRC  := $(KITROOT)/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KITROOT)/xschem/xschemrc

CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.tcl))))
BLOCKS   := $(sort $(notdir $(wildcard blocks/*)))
CONFIGS  := primitives pa
KIT      := $(wildcard kit/*.tcl)

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
NETLIST  := $(CELLS:%=build/netlist/%.spice) $(BLOCKS:%=build/netlist/%.spice)
EXTRACT  := $(CELLS:%=build/extracted/%.spice)

.PHONY: all gds lef netlist pex pictures pa-budget pa-plots mirror-plot kick-case op-case rg-table pa-gate pa-parts pa-study signoff test test-tcl test-py clean
.DELETE_ON_ERROR:

all: gds lef netlist

gds: $(GDS) build/gds/pa.gds
lef: $(LEF) build/lef/pa.lef
netlist: $(NETLIST)
pex: $(EXTRACT)

# ----------------------------------------------------------------------------
# Layout: one Magic process a cell, in build/mag/CELL
# ----------------------------------------------------------------------------

# Magic writes no EXTBlock over rppd, so tools/extblock.py adds it to the GDS.

build/gds/%.gds build/lef/%.lef &: cells/%.tcl $(KIT) tools/extblock.py tools/gds_stream.py
	@mkdir -p build/log
	magic -dnull -noconsole -rcfile $(MAGICRC) kit/build.tcl $* > build/log/$*.magic.log
	$(PYTHON) tools/extblock.py build/gds/$*.gds $* >> build/log/$*.magic.log

# The PA block places kit cells, so it is built after them, in its own Magic
# process in build/mag/pa (blocks/pa/pa.tcl). Its build log prints the
# current paths of the block.

PA_CELLS := rfnmos_iso_w5_nf26 rppd_81 rppd_14k5 rppd_202 cmim_8f rppd_67 cmim_0p36 cmim_27p5

build/gds/pa.gds build/lef/pa.lef &: blocks/pa/pa.tcl $(PA_CELLS:%=build/gds/%.gds) $(KIT) tools/extblock.py tools/gds_stream.py
	@mkdir -p build/log
	magic -dnull -noconsole -rcfile $(MAGICRC) blocks/pa/pa.tcl > build/log/pa.magic.log
	$(PYTHON) tools/extblock.py build/gds/pa.gds pa >> build/log/pa.magic.log

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------
# xschem needs a .xschem folder in HOME, and runs that start together need
# the undo buffer in memory. The kit's xschemrc reads PDK, so it is set here.
# xschem exits 0 on a missing symbol, so the netlist is searched for it.

# A block places the cells' symbols, so cells/ is on the symbol path of
# every netlist.

define xschem_netlist
	@mkdir -p build/netlist build/log $(HOME)/.xschem
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/netlist -N $*.spice $< > build/log/$*.xschem.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; rm -f $@; exit 1; }
	@! grep -q '^Error' build/log/$*.xschem.log || { grep '^Error' build/log/$*.xschem.log; rm -f $@; exit 1; }
endef

build/netlist/%.spice: cells/%.sch cells/%.sym
	$(xschem_netlist)

.SECONDEXPANSION:
build/netlist/%.spice: blocks/$$*/$$*.sch blocks/$$*/$$*.sym $(wildcard cells/*.sch cells/*.sym)
	$(xschem_netlist)

# ----------------------------------------------------------------------------
# Extraction through signoff
# ----------------------------------------------------------------------------
# The configuration sets parasitics = "rc", so a change to it extracts again.

build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice signoff/primitives.toml
	signoff extract signoff/primitives.toml $*

build/extracted/pa.spice: build/gds/pa.gds build/netlist/pa.spice signoff/pa.toml
	signoff extract signoff/pa.toml pa

# ----------------------------------------------------------------------------
# Pictures of the layouts
# ----------------------------------------------------------------------------

pictures: $(CELLS:%=build/png/%.png) $(BLOCKS:%=doc/%_schematic.svg) doc/pa_layout.png

build/png/%.png: build/gds/%.gds tools/layout_png.py
	@mkdir -p build/png
	$(PYTHON) tools/layout_png.py $< $@

# The layout picture of the PA block is written here and committed.

doc/pa_layout.png: build/gds/pa.gds tools/layout_png.py
	$(PYTHON) tools/layout_png.py $< $@

# pa-budget prints the parasitics of the extracted PA against the layout
# budget of the PA design document, Section 9.1 (tools/pa_budget.py).

pa-budget: build/extracted/pa.spice tools/pa_budget.py
	$(PYTHON) tools/pa_budget.py $<

# The schematic pictures in doc/ are written here and committed.

doc/%_schematic.svg: blocks/$$*/$$*.sch $(wildcard cells/*.sym)
	@mkdir -p build/log $(HOME)/.xschem
	PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -x -q --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --svg --plotfile $@ $< > build/log/$*.svg.log 2>&1
	@test -s $@ || { echo "$@: xschem wrote no picture"; exit 1; }

# ----------------------------------------------------------------------------
# Plots of the last sign-off run
# ----------------------------------------------------------------------------
# doc/pa_sp.png and doc/pa_kick.png are written here from the pa_sp and
# pa_kick runs of `signoff run signoff/pa.toml` and committed, with the
# tables of S21, K and damping beside them in build/.

pa-plots: tools/pa_plots.py tools/sparams.py tools/kick_plot.py tools/decay.py
	$(PYTHON) tools/pa_plots.py build/signoff/pa/spec/pa_sp doc/pa_sp.png build/pa_sp_table.rst
	$(PYTHON) tools/kick_plot.py build/signoff/pa/spec/pa_kick doc/pa_kick.png build/pa_kick_table.rst

# doc/mirror_error.png is written here from the extracted mirrors at nine
# corners and committed, with every point of the sweep in build/.

mirror-plot: pex tools/mirror_plot.py tools/matching.py benches/prim_mirror.sp
	$(PYTHON) tools/mirror_plot.py doc/mirror_error.png build/mirror_plot/sweep.csv

# ----------------------------------------------------------------------------
# Recorded kick response
# ----------------------------------------------------------------------------
# kick-case writes the code 31 record of pa_kick at ff_m40 on the schematic
# into tests/cases/, where tests/test_decay.py adds tones to it. It is
# committed, and made again only when the PA changes.

KICK_RUN := build/signoff/pa.sim.pa_kick/spec/pa_kick/ff_m40

kick-case: build/netlist/pa.spice benches/pa_kick.sp benches/pa_board.inc benches/pa_die.inc
	signoff sim signoff/pa.toml pa_kick --schematic --corner ff_m40
	{ echo "# Generated by make kick-case: pa_kick at ff_m40, code 31, on the PA schematic"; \
	  cat $(KICK_RUN)/pa_kick_code31.txt; } > tests/cases/pa_kick_ff_m40_code31.txt

# ----------------------------------------------------------------------------
# Operating-point case
# ----------------------------------------------------------------------------
# op-case writes the circuit of pa_sp with the bench reference at 1.21 times
# its nominal value into tests/cases/, where ngspice at ff_85 converges at
# code 16 to a point with the VDD current reversed (design review of the
# architecture, V1). tests/test_op_guard.py runs it with the bench's own
# control block. It holds the schematic netlist of the PA, so it keeps the
# bad point when the PA changes, and is made again only by hand.

OP_CASE := tests/cases/pa_op_ff_85.sp

op-case: build/netlist/pa.spice benches/pa_sp.sp benches/pa_board.inc benches/pa_die.inc
	grep -q '^\.param iref_nom = 136\.6u$$' benches/pa_die.inc
	{ echo "pa_op_ff_85 pa_sp circuit at 1.21 times the nominal reference"; \
	  echo "* Generated by make op-case from build/netlist/pa.spice, benches/pa_board.inc,"; \
	  echo "* benches/pa_die.inc with iref_nom at 1.21 times 136.6u and the elements of"; \
	  echo "* benches/pa_sp.sp. No models and no control block: the test adds them."; \
	  echo ".param vdd = 1.2"; \
	  grep -v '^\*' build/netlist/pa.spice; \
	  grep -v '^\*' benches/pa_board.inc | grep -v '^$$'; \
	  grep -v '^\*' benches/pa_die.inc | grep -v '^$$' \
	      | sed 's/^\.param iref_nom = 136\.6u$$/.param iref_nom = {136.6u * 1.21}/'; \
	  sed -n '/^Vvdd/,/^Vport2/p' benches/pa_sp.sp | grep -v '^$$'; \
	  echo ".end"; } > $(OP_CASE)

# ----------------------------------------------------------------------------
# Gate resistance of the RF cells and the PA follower
# ----------------------------------------------------------------------------
# rg-table writes the table of kit calculation, RC ladder and kit model that
# doc/design.rst copies. pa-gate runs pa_sp at ss_85 and ff_m40 with the
# follower's gate resistance in three ways, into build/pa_gate/.

RFCELLS := $(filter rfnmos_%,$(CELLS))

rg-table: tools/gate_resistance.py $(KIT) $(RFCELLS:%=cells/%.tcl)
	$(PYTHON) tools/gate_resistance.py --table build/rg_table.rst $(RFCELLS)

pa-gate: build/netlist/pa.spice build/gds/pa.gds tools/pa_gate.py tools/gate_resistance.py tools/sparams.py
	$(PYTHON) tools/pa_gate.py build/pa_gate

# pa-study runs the current window, the part ranges, the nine corners at
# three codes and the reference study of doc/pa_design.rst, Section 9, into
# build/pa_study/ (tools/pa_study.py, with tools/pa_window.py and
# tools/pa_refs.py).

pa-study: build/netlist/pa.spice tools/pa_study.py tools/pa_window.py tools/pa_refs.py benches/pa_die.inc benches/pa_sp.sp
	$(PYTHON) tools/pa_study.py build/pa_study | tee build/pa_study.txt

# pa-parts prints the typical values of the PA parts as bare kit devices at
# tt_27, and the follower current of pa_idle, into build/pa_parts/.

pa-parts: build/netlist/pa.spice tools/pa_parts.py benches/pa_die.inc benches/pa_idle.sp
	$(PYTHON) tools/pa_parts.py build/pa_parts

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The tests run first and sign-off after them, whatever they gave, and the
# target fails when any part failed.

test: all pex
	@status=0; \
	$(MAKE) --no-print-directory test-tcl || status=1; \
	$(MAKE) --no-print-directory test-py || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

test-tcl:
	tclsh tests/kit.test

test-py: all pex
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	@status=0; export TIMEFORMAT="signoff run: wall %R s, CPU %U s user and %S s system"; \
	for config in $(CONFIGS); do \
	    echo "signoff run signoff/$$config.toml"; time signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

clean:
	rm -rf build
