# CONTROLLER BENCHES
# Icarus, four-state: the reset test of the controller alone, and the logic bench around the model with an
# ideal converter's parameters. Each compiles afresh, so a patched copy of the controller is always the one run.
LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
IVERILOG := iverilog -g2012 -Wall -Wno-timescale
LOGIC_PARAMS := tests/cases/logic_ideal.params

.PHONY: logic logic-reset logic-bench flow flow-plot

logic: logic-reset logic-bench

logic-reset:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/ctrl_reset.vvp benches/ctrl_reset.sv rtl/twinsar_ctrl.sv
	vvp -n $(LOGIC_DIR)/ctrl_reset.vvp

logic-bench:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -o $(LOGIC_DIR)/ctrl_logic.vvp benches/ctrl_logic.sv model/twinsar_model.sv rtl/twinsar_ctrl.sv
	vvp -n $(LOGIC_DIR)/ctrl_logic.vvp +params=$(LOGIC_PARAMS) +seed=1

# CONTROLLER FLOW
# The stock OpenROAD flow, in build/flow.
flow:
	flow/run.sh

# plot of the routed controller for the documents, rebuilt by hand after `make flow`
FLOW_GDS := build/flow/results/ihp-sg13g2/twinsar_ctrl/base/6_final.gds

flow-plot: $(FLOW_GDS) layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$(FLOW_GDS) -rd png=doc/ctrl_layout.png -rd pixels=700
