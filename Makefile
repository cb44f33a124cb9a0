# anchor-ratio build

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog
VVP ?= vvp

KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice

CONTROLLER_BUILD := build/controller
CONTROLLER_JSON := $(CONTROLLER_BUILD)/controller.json
CONTROLLER_GATES := $(CONTROLLER_BUILD)/controller_gates.v
CONTROLLER_LOGIC := $(CONTROLLER_BUILD)/controller_logic.vvp
KIT_VERILOG := $(KIT)/verilog

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_BUILD := build/layout

SIGNOFF_DIR ?= build/signoff/anchor_ratio
RUN ?=
PLOTS ?= ramp startup efficiency

.PHONY: controller layout layout-plot flow datasheet datasheet-plots model-fault model-fault-caps model-fault-tail test test-python test-rtl test-gates test-logic clean

# Controller synthesis and SPICE netlist
controller: spice/controller.spice $(CONTROLLER_LOGIC)

spice/controller.spice: $(CONTROLLER_JSON) python/spice_netlist.py
	$(PYTHON) python/spice_netlist.py --kit $(KIT_SPICE) $(CONTROLLER_JSON) $@

$(CONTROLLER_GATES): $(CONTROLLER_JSON)

$(CONTROLLER_JSON): rtl/controller.sv rtl/synth.tcl
	mkdir -p $(CONTROLLER_BUILD)
	LIBERTY=$(LIBERTY) NETLIST=$@ $(YOSYS) -q -l $(CONTROLLER_BUILD)/yosys.log -c rtl/synth.tcl
	@grep -m1 ' cells$$' $(CONTROLLER_BUILD)/cells.txt | awk '{print "controller: " $$1 " cells"}'

# Gate netlist as logic for d_cosim
# The kit's functional models give flip-flops UNIT_DELAY and gates none.
$(CONTROLLER_LOGIC): rtl/controller_logic.sv $(CONTROLLER_JSON)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -s controller_logic -o $@ \
		rtl/controller_logic.sv $(CONTROLLER_GATES) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Power stage layout, drawn with klayout.db
layout: $(LAYOUT_BUILD)/power_stage.gds

$(LAYOUT_BUILD)/power_stage.gds: layout/power_stage.py
	mkdir -p $(LAYOUT_BUILD)
	$(LAYOUT_PYTHON) layout/power_stage.py $@

# The committed plots of the layout, the whole stage and one switch cell
layout-plot: $(LAYOUT_BUILD)/power_stage.gds
	$(LAYOUT_PYTHON) layout/plot.py $< doc/power_stage_layout.png
	$(LAYOUT_PYTHON) layout/plot.py $< doc/power_stage_switch_layout.png power_stage_switch

# Datasheet tables and plots from a finished sign-off run
# RUN names the run as the datasheet cites it, for example RUN="run C".
datasheet:
	$(if $(strip $(RUN)),,$(error RUN must name the sign-off run, for example RUN="run C"))
	$(PYTHON) python/datasheet.py "$(RUN)" --signoff-dir $(SIGNOFF_DIR)

datasheet-plots:
	$(if $(strip $(RUN)),,$(error RUN must name the sign-off run, for example RUN="run C"))
	$(PYTHON) python/datasheet_plots.py "$(RUN)" $(PLOTS) --signoff-dir $(SIGNOFF_DIR) --out doc

# Controller through the stock OpenROAD flow
# Prints route_violations, setup_slack_ns and hold_slack_ns. NUM_CORES
# defaults to every core.
flow:
	flow/run.sh

# Tests: measurements, budget, controller RTL and gates
test: test-python test-rtl test-gates

test-python:
	$(PYTHON) -m pytest -v tests

# Controller RTL testbench
test-rtl:
	mkdir -p $(CONTROLLER_BUILD)
	$(IVERILOG) -g2012 -o $(CONTROLLER_BUILD)/controller_tb.vvp tests/rtl/controller_tb.sv rtl/controller.sv
	$(VVP) -n $(CONTROLLER_BUILD)/controller_tb.vvp

# Controller testbench on the synthesised gates
# The kit's functional models give every flip-flop a delay of 1 ns here.
test-gates: $(CONTROLLER_GATES)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(CONTROLLER_BUILD)/controller_gates_tb.vvp \
		tests/rtl/controller_tb.sv $(CONTROLLER_GATES) \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	$(VVP) -n $(CONTROLLER_BUILD)/controller_gates_tb.vvp

# Model faults, planted in copies
# The sign-off takes no fault aimed at a model figure, so these stand in. Each
# compares with the model figure of the sign-off run in SIGNOFF_DIR.
model-fault: model-fault-caps model-fault-tail

model-fault-caps:
	$(PYTHON) benches/model_fault.py tests/faults/flying_caps_halved.patch --build "make -B layout" \
		--signoff-dir $(SIGNOFF_DIR)

model-fault-tail:
	$(PYTHON) benches/model_fault.py tests/faults/reset_tail_wide.patch --signoff-dir $(SIGNOFF_DIR)

# Controller bench around the model and reset test, as the sign-off runs them
# It is not part of make test, because the sign-off runs it as the logic bench.
test-logic:
	$(PYTHON) benches/logic.py

clean:
	rm -rf build/controller build/layout build/logic build/flow build/model build/model_fault
