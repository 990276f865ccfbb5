PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

RECORD := design/lna_core.sizing.toml
SIZES_TCL := design/lna_core.sizes.tcl
PARAMS := models/lna_core.params.lib

.PHONY: all size sizes netlist layout lef views model check-model datasheet install test check-sizer check-sizer-small-signal \
	check-layout check-guard-ring clean

all: netlist layout lef

# SIZING
size: install
	$(PYTHON) -m dhatura_sizer.cli size --record $(RECORD)
	$(MAKE) --no-print-directory sizes

sizes: $(SIZES_TCL) $(PARAMS)

$(SIZES_TCL) $(PARAMS) &: $(RECORD) src/dhatura_sizer/record.py
	PYTHONPATH=src $(PYTHON) -m dhatura_sizer.record $(RECORD) --tcl $(SIZES_TCL) --spice $(PARAMS)

# SCHEMATIC
# The export goes to build/netlist; 'make views' copies it over the committed netlist.
netlist: sizes
	mkdir -p $$HOME/.xschem build/netlist/xschem
	rm -f build/netlist/xschem/lna_core.spice build/netlist/lna_core.spice
	xschem -n -s -q -x -r --rcfile $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1; if {[catch {source $(SIZES_TCL)} message]} {puts stderr "$(SIZES_TCL): $$message"; exit 1}' \
	  -o build/netlist/xschem -N lna_core.spice xschem/lna_core.sch
	test -s build/netlist/xschem/lna_core.spice
	@# A size that Tcl cannot evaluate is written as '?' and xschem still exits 0.
	! grep -nE '[?]|tcleval|sizes[(]' build/netlist/xschem/lna_core.spice
	{ echo "** Generated from xschem/lna_core.sch by 'make netlist' (xschem); do not edit."; \
	  sed '/^\*\* sch_path:/d' build/netlist/xschem/lna_core.spice; } > build/netlist/lna_core.spice

# LAYOUT
layout: sizes
	rm -rf build/layout/lna_core build/gds/lna_core.gds
	mkdir -p build/layout/lna_core build/gds
	@# Magic exits 0 after an uncaught Tcl error; devices.tcl catches its own and exits 1.
	SIZES=$(SIZES_TCL) DEVICE_DIR=build/layout/lna_core \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/lna_core/devices.tcl < /dev/null
	SIZES=$(SIZES_TCL) DEVICE_DIR=build/layout/lna_core OUTPUT=build/gds/lna_core.gds \
	  $(KLAYOUT_PYTHON) layout/lna_core/place.py
	test -s build/gds/lna_core.gds

# LEF VIEW
# views/lna_core.lef is the committed copy; signoff compares it with the one built here.
lef: layout
	rm -f build/lef/lna_core.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/lna_core/lef.tcl </dev/null
	test -s build/lef/lna_core.lef

# COMMITTED VIEWS
views: netlist lef model
	cp build/netlist/lna_core.spice netlist/lna_core.spice
	cp build/lef/lna_core.lef views/lna_core.lef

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
# Tables, plots, Touchstone files and the model's parameters from the run in build/signoff/lna.
datasheet:
	$(PYTHON) -m dhatura_sizer.datasheet build/signoff/lna

# TESTS AND SIGN-OFF
# The comparison of the equations with ngspice alone; the nf_omega_inverted fault runs it.
# It takes the package from src so that a patched copy of the tree tests its own equations.
check-sizer:
	PYTHONPATH=src $(PYTHON) -m pytest -q -x -p no:cacheprovider tests/test_compare.py

# Gain, S11, NF and the NF terms alone, without the two-tone transients, for the NF fault.
check-sizer-small-signal:
	PYTHONPATH=src $(PYTHON) -m pytest -q -x -p no:cacheprovider tests/test_compare.py -k "not iip3"

# OWN LAYOUT CHECKS
# They judge the GDS that 'make layout' built, and build nothing themselves.
GDS := build/gds/lna_core.gds
LAYOUT_CHECKS := guard_ring latchup wide_space

check-layout:
	@status=0; for check in $(LAYOUT_CHECKS); do \
	  $(KLAYOUT_PYTHON) layout/checks/$$check.py $(GDS) || status=1; \
	done; exit $$status

# The guard ring alone, for the no_guard_ring fault.
check-guard-ring:
	$(KLAYOUT_PYTHON) layout/checks/guard_ring.py $(GDS)

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

test: install
	$(PYTHON) -m pytest -q
	$(MAKE) netlist layout lef
	$(MAKE) --no-print-directory check-layout
	signoff run signoff/lna.toml; status=$$?; \
	echo "Open rows of signoff/pending:"; grep -Ev '^\s*(#|$$)' signoff/pending; \
	exit $$status

clean:
	rm -rf build
