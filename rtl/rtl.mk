COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/sar_cosim.sv rtl/sar_ctrl.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/sar_cosim.so

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is linked in under that suffix and -sv keeps it SystemVerilog.
# ngspice exits with 0 even when the script stops on an error, hence the
# final test for the library. --x-initial-edge lets the asynchronous reset
# act at time zero, when rst_n starts low and never falls.
$(COSIM_DIR)/sar_cosim.so: $(COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/sar_cosim.sv $(COSIM_DIR)/sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv -Wall --x-initial-edge --top-module sar_cosim \
		sar_cosim.v ../../rtl/sar_ctrl.sv </dev/null
	test -f $@
