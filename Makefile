PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

# The mixer's equations solve thousands of 5 x 5 systems; one BLAS thread runs them several
# times faster than many, and keeps each worker on its own core.
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

BLOCKS := lna_core mixer_core
RECORD := design/lna_core.sizing.toml
SIZES_TCL := design/lna_core.sizes.tcl
PARAMS := models/lna_core.params.lib
MIXER_SIZES_TCL := design/mixer_core.sizes.tcl

.PHONY: all size sizes netlist layout lef views $(addprefix netlist-,$(BLOCKS)) $(addprefix layout-,$(BLOCKS)) $(addprefix lef-,$(BLOCKS)) model check-model datasheet install test check-sizer check-sizer-small-signal check-mixer-ron \
	check-layout check-guard-ring clean

all: netlist layout lef

# SIZING
size: install
	@# Paths are given, because the tool's defaults follow the package, which may be installed from another tree.
	$(PYTHON) -m dhatura_sizer.cli size lna_core --spec signoff/lna.limits.toml --record $(RECORD) --folder build/characterise
	$(PYTHON) -m dhatura_sizer.cli size mixer_core --spec signoff/mixer.limits.toml --record design/mixer_core.sizing.toml \
	  --folder build/characterise/mixer
	$(MAKE) --no-print-directory sizes

sizes: $(SIZES_TCL) $(PARAMS) $(MIXER_SIZES_TCL)

$(SIZES_TCL) $(PARAMS) &: $(RECORD) src/dhatura_sizer/record.py
	PYTHONPATH=src $(PYTHON) -m dhatura_sizer.record $(RECORD) --tcl $(SIZES_TCL) --spice $(PARAMS)

$(MIXER_SIZES_TCL): design/mixer_core.sizing.toml src/dhatura_sizer/record.py
	PYTHONPATH=src $(PYTHON) -m dhatura_sizer.record $< --tcl $@

# SCHEMATIC
# The export goes to build/netlist; 'make views' copies it over the committed netlist.
netlist: $(addprefix netlist-,$(BLOCKS))

$(addprefix netlist-,$(BLOCKS)): netlist-%: sizes
	mkdir -p $$HOME/.xschem build/netlist/xschem
	rm -f build/netlist/xschem/$*.spice build/netlist/$*.spice
	xschem -n -s -q -x -r --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1; if {[catch {source design/$*.sizes.tcl} message]} {puts stderr "design/$*.sizes.tcl: $$message"; exit 1}' \
	  -o build/netlist/xschem -N $*.spice xschem/$*.sch
	test -s build/netlist/xschem/$*.spice
	@# A size that Tcl cannot evaluate is written as '?' and xschem still exits 0.
	! grep -nE '[?]|tcleval|sizes[(]' build/netlist/xschem/$*.spice
	{ echo "** Generated from xschem/$*.sch by 'make netlist' (xschem); do not edit."; \
	  sed '/^\*\* sch_path:/d' build/netlist/xschem/$*.spice; } > build/netlist/$*.spice

# LAYOUT
layout: $(addprefix layout-,$(BLOCKS))

$(addprefix layout-,$(BLOCKS)): layout-%: sizes
	rm -rf build/layout/$* build/gds/$*.gds
	mkdir -p build/layout/$* build/gds
	@# Magic exits 0 after an uncaught Tcl error; devices.tcl catches its own and exits 1.
	SIZES=design/$*.sizes.tcl DEVICE_DIR=build/layout/$* \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/$*/devices.tcl < /dev/null
	SIZES=design/$*.sizes.tcl DEVICE_DIR=build/layout/$* OUTPUT=build/gds/$*.gds \
	  $(KLAYOUT_PYTHON) layout/$*/place.py
	test -s build/gds/$*.gds

# LEF VIEW
# views/BLOCK.lef is the committed copy; signoff compares it with the one built here.
lef: $(addprefix lef-,$(BLOCKS))

$(addprefix lef-,$(BLOCKS)): lef-%: layout-%
	rm -f build/lef/$*.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/$*/lef.tcl </dev/null
	test -s build/lef/$*.lef

# COMMITTED VIEWS
views: netlist lef model
	for block in $(BLOCKS); do \
	  cp build/netlist/$$block.spice netlist/$$block.spice && cp build/lef/$$block.lef views/$$block.lef || exit 1; \
	done

# BEHAVIOURAL MODEL
# views/lna_core.va is written with the datasheet from a signoff run; here it is compiled only.
OPENVAF ?= openvaf
MODEL_VA := views/lna_core.va
MODEL_OSDI := build/views/lna_core.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): $(MODEL_VA)
	mkdir -p build/views
	rm -f $@
	$(OPENVAF) $(MODEL_VA) -o $@
	test -s $@

# The model's sp, noise and ip3 benches at tt against the block's figures in views/.
check-model: model
	rm -rf build/views/check
	PYTHONPATH=src $(PYTHON) -m dhatura_sizer.behavioural --check $(MODEL_OSDI)

# DATASHEET
# Each block's sheet and plots from its own run in build/signoff, and the LNA's Touchstone files and
# model parameters. Every block is written, and a missing run or figure of any one fails the target.
DATASHEET_RUNS := lna mixer

datasheet:
	status=0; for run in $(DATASHEET_RUNS); do \
	  $(PYTHON) -m dhatura_sizer.datasheet build/signoff/$$run || status=1; \
	done; exit $$status

# TESTS AND SIGN-OFF
# The comparison of the equations with ngspice alone; the nf_omega_inverted fault runs it.
# It takes the package from src so that a patched copy of the tree tests its own equations.
check-sizer:
	PYTHONPATH=src $(PYTHON) -m pytest -q -x -p no:cacheprovider tests/test_compare.py

# Gain, S11, NF and the NF terms alone, without the two-tone transients, for the NF fault.
check-sizer-small-signal:
	PYTHONPATH=src $(PYTHON) -m pytest -q -x -p no:cacheprovider tests/test_compare.py -k "not iip3"

# The mixer's on-resistance against an ngspice .op of the kit switch; the mixer_ron_inverted fault runs it.
check-mixer-ron:
	PYTHONPATH=src $(PYTHON) -m pytest -q -x -p no:cacheprovider tests/test_mixer_ron.py

# OWN LAYOUT CHECKS
# They judge the GDS that 'make layout' built, and build nothing themselves. The guard ring is
# M1's of lna_core; latch-up and wide-metal spacing hold on every block.
GDS := build/gds/lna_core.gds
BLOCK_CHECKS := latchup wide_space

check-layout:
	@status=0; \
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(GDS) || status=1; \
	for block in $(BLOCKS); do for check in $(BLOCK_CHECKS); do \
	  $(KLAYOUT_PYTHON) layout/checks/$$check.py build/gds/$$block.gds --cell $$block || status=1; \
	done; done; exit $$status

# The guard ring alone, for the no_guard_ring fault.
check-guard-ring:
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(GDS)

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# Every configuration runs, and a failure of any one fails the target after the others.
SIGNOFF_CONFIGS := signoff/lna.toml signoff/mixer.toml

# The comparisons with ngspice run beside the other tests, which hold one core for most of their
# time; each writes its own log, and either failing fails the target.
COMPARISONS := tests/test_compare.py tests/test_mixer_compare.py

test: install
	mkdir -p build
	status=0; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(COMPARISONS) > build/pytest-comparisons.log 2>&1 & comparisons=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(addprefix --ignore=,$(COMPARISONS)) || status=1; \
	wait $$comparisons || status=1; \
	echo "pytest of $(COMPARISONS):"; cat build/pytest-comparisons.log; exit $$status
	$(MAKE) netlist layout lef
	$(MAKE) --no-print-directory check-layout
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open rows of signoff/pending:"; grep -Ev '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
