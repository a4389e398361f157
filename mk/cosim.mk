# CO-SIMULATED CONTROLLER
# vlnggen builds in its working folder and names the library after the first .v file.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/twinsar_ctrl_cosim.so
COSIM_RTL := rtl/twinsar_ctrl_cosim.v rtl/twinsar_ctrl.sv
COSIM_PORTS := ctrl_in word channel0 channel1

.PHONY: cosim
cosim: $(COSIM_LIB)

# benches/ctrl_cosim.inc wires the d_cosim nodes in the port order that vlnggen takes from
# Verilator's header, so the rule fails if that order ever differs from COSIM_PORTS.
$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module twinsar_ctrl_cosim $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test "$$(cat $(COSIM_DIR)/twinsar_ctrl_cosim_obj_dir/inputs.h $(COSIM_DIR)/twinsar_ctrl_cosim_obj_dir/outputs.h \
		| sed -n 's/^VL_DATA([0-9]*,\([a-z0-9_]*\),.*/\1/p' | xargs)" = "$(COSIM_PORTS)" \
		|| { echo "cosim: d_cosim port order is not $(COSIM_PORTS)"; rm -f $@; exit 1; }
	test -f $@
