# ferrovdc build and runs

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/ferrovdc.toml
PYTHON ?= python3
SIM_OUT := build/sim

.PHONY: all netlist rtl setup power_up test signoff schematic_results results_table clean

all: netlist rtl

netlist: $(NETLISTS)

# Netlist a leaf cell as a subcircuit
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o $(@D) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Compile the sequencer for co-simulation
rtl: build/rtl/fuse_seq_cosim

build/rtl/fuse_seq_cosim: rtl/fuse_seq.sv benches/fuse_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Draw the bandgap core with the kit's device generators
.PHONY: layout layout_plot
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bgr_core.tcl </dev/null

# Picture the drawn core for the documents
layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bgr_core.gds doc/bgr_core_layout.png

# Install the Python packages that the scripts and tests import
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# Power up at the typical corner at each row's own loads, and plot VINT, VREF and READY at 1 mA
power_up: all setup
	signoff sim $(CONFIG) power_up --corner tt --out $(SIM_OUT)/power_up -j 2
	$(PYTHON) scripts/plot_power_up.py $(SIM_OUT)/power_up/spec/power_up/tt_iload_0.001 doc/power_up_tt.png

# Run every bench with every cell from its schematic, for the schematic column of the results
BENCHES := power_up power_up_ends power_up_late brown_out no_clock trim loop_ac load_step psrr_ac \
	pass_swing line_step noise bgr_loop bgr_start uvlo slow_ramp pgood fuse_read fuse_leak sense_timeout

schematic_results: all setup
	signoff sim $(CONFIG) $(BENCHES) --schematic -j 6 --out build/schematic

# Print the results table from the schematic run and the sign-off run (core extracted)
results_table:
	$(PYTHON) scripts/results_table.py $(CONFIG) --schematic build/schematic/spec/values.csv \
		--extracted build/signoff/ferrovdc/spec/values.csv

test: all setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
