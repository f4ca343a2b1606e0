RTL       := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
COSIM_DIR := build/cosim

.PHONY: cosim test

cosim: $(COSIM_DIR)/cal_ctrl_cosim.so

# vlnggen names its library after the first .v file among its arguments, so
# the wrapper is linked in under that extension and -sv keeps it SystemVerilog.
$(COSIM_DIR)/cal_ctrl_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/cal_ctrl_cosim.sv) $(COSIM_DIR)/cal_ctrl_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module cal_ctrl_cosim $(abspath rtl/cal_ctrl.sv) cal_ctrl_cosim.v
	test -f $@

test:
	python3 -m pytest -q
