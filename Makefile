# Caspike regulator: tests, sign-off runs and plots

# Python with the klayout module, for the layout scripts
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python with the klayout module)

CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

.PHONY: test core ctrl rules signoff func datasheet logic flow crossings mc200 op budget model-train model-range clean

# measurement scripts against signals with known answers
test:
	tclsh tests/test_tian.tcl
	tclsh tests/test_measures.tcl
	tclsh tests/test_op.tcl
	tclsh tests/test_budget.tcl
	tclsh tests/test_compare.tcl
	tclsh tests/test_soa.tcl
	tclsh tests/test_soa_table.tcl
	tclsh tests/test_datasheet.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_flow.tcl
	$(PYTHON_EXE) tests/test_rules.py

# the drawn core and its picture
core:
	$(PYTHON_EXE) layout/core.py build/core/ldo_core.gds

# ldo_ctrl as the function benches run it through d_cosim
ctrl:
	mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/ldo_ctrl.vvp benches/ctrl_cosim.sv rtl/ldo_ctrl.sv

# our own count of the tie-distance and wide-metal spacing rules on the drawn core, which
# fails unless it is zero
rules:
	@$(PYTHON_EXE) layout/rules.py build/core/ldo_core.gds > build/core/rules.txt || { cat build/core/rules.txt; exit 1; }
	@cat build/core/rules.txt
	@grep -qx "rule_violations = 0" build/core/rules.txt

# every configuration, whole
signoff: core ctrl
	@for config in $(RUNS); do signoff run $$config || exit 1; done

# whole-circuit power-up with the controller and the high range load step at tt
func: core ctrl
	signoff sim signoff/ldo.toml func --corner tt
	signoff sim signoff/ldo.toml tran_hi --corner tt

# the datasheet's curves, drawn by gnuplot into doc/plots from runs in build/datasheet, outside CI
datasheet: core ctrl
	tclsh scripts/datasheet.tcl

# range controller testbench in Icarus, and its flow with the routed layout's picture
logic:
	signoff sim signoff/ldo.toml logic --corner tt

flow:
	signoff sim signoff/ldo.toml flow --corner tt
	$(PYTHON_EXE) layout/png.py build/flow/ldo_ctrl/results/ihp-sg13g2/ldo_ctrl/base/6_final.gds doc/plots/ctrl_layout.png

# parallel runs for the sweeps outside CI, one ngspice thread each
JOBS ?= 2

# each block's shortest bench at the crossings beyond the five corners, outside CI
crossings: core ctrl
	signoff sim signoff/sweeps/crossings.toml func detector short ls_cross hold_lo -j $(JOBS) --out build/sweeps/crossings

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

# long runs on the real-number model with its typical parameters, in Icarus, outside CI
MODEL_RUNS := build/model

model-train:
	mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -o $(MODEL_RUNS)/train models/train_tb.sv models/ldo_model.sv
	vvp -n $(MODEL_RUNS)/train

model-range:
	mkdir -p $(MODEL_RUNS)
	iverilog -g2012 -o $(MODEL_RUNS)/range models/range_tb.sv models/ldo_model.sv
	vvp -n $(MODEL_RUNS)/range

clean:
	rm -rf build
