# Caspike regulator: tests, sign-off runs and plots

# Python with the klayout module, for the layout scripts
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: test core rules signoff func plots crossings mc200 op budget clean

# measurement scripts against signals with known answers
test:
	tclsh tests/test_tian.tcl
	tclsh tests/test_measures.tcl
	tclsh tests/test_op.tcl
	tclsh tests/test_budget.tcl
	tclsh tests/test_compare.tcl
	$(PYTHON_EXE) tests/test_rules.py

# the drawn core and its picture
core:
	$(PYTHON_EXE) layout/core.py build/core/ldo_core.gds

# our own count of the tie-distance and wide-metal spacing rules on the drawn core, which
# fails unless it is zero
rules:
	@$(PYTHON_EXE) layout/rules.py build/core/ldo_core.gds > build/core/rules.txt || { cat build/core/rules.txt; exit 1; }
	@cat build/core/rules.txt
	@grep -qx "rule_violations = 0" build/core/rules.txt

# every configuration, whole
signoff: core
	@for config in $(RUNS); do signoff run $$config || exit 1; done

# whole-circuit power-up and load step at tt, with its plot
func: core
	signoff sim signoff/ldo.toml func --corner tt
	signoff sim signoff/ldo.toml tran_hi --corner tt
	tclsh scripts/plots.tcl step

# Bode plots in both ranges, the tt load step and the drawn core, written to doc/plots
plots: core
	tclsh scripts/plots.tcl all
	$(PYTHON_EXE) layout/png.py build/core/ldo_core.gds doc/plots/core_layout.png

# parallel runs for the sweeps outside CI, one ngspice thread each
JOBS ?= 2

# each block's shortest bench at the crossings beyond the five corners, outside CI
crossings: core
	signoff sim signoff/sweeps/crossings.toml func detector short ls_cross -j $(JOBS) --out build/sweeps/crossings

# static output over 200 mismatch samples at tt, outside CI
mc200: core
	signoff sim signoff/ldo.toml dc --corner tt --samples 200 -j $(JOBS) --out build/sweeps/mc200

# operating point of every core device at tt, ss_cold and ff_hot, into doc/op_table.rst
op:
	signoff sim signoff/sweeps/op.toml op --schematic -j 3 --out build/sweeps/op
	tclsh scripts/op_table.tcl build/sweeps/op $$(git rev-parse --short HEAD)

# output sigma of each device group from its gate offset at tt, table in doc/mismatch_budget.rst
budget:
	tclsh scripts/budget.tcl

clean:
	rm -rf build
