# pzcal logic: co-simulation library for d_cosim and the Icarus tests

PZCAL_SOURCES := rtl/pzcal.sv
COSIM_DIR     := build/cosim
COSIM_LIB     := $(COSIM_DIR)/pzcal_cosim.so

.PHONY: cosim cosim-check logic

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v file it is given, so the wrapper is copied
# under that extension. Verilator still reads it as SystemVerilog.
$(COSIM_LIB): rtl/pzcal_cosim.sv $(PZCAL_SOURCES)
	@command -v verilator >/dev/null 2>&1 || { echo "cosim: verilator is not on PATH" >&2; exit 1; }
	@command -v ngspice >/dev/null 2>&1 || { echo "cosim: ngspice is not on PATH" >&2; exit 1; }
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cp rtl/pzcal_cosim.sv $(COSIM_DIR)/vlnggen/pzcal_cosim.v
	cd $(COSIM_DIR)/vlnggen && ngspice vlnggen -- --top-module pzcal_cosim \
	    pzcal_cosim.v $(abspath $(PZCAL_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/vlnggen/pzcal_cosim.so || { tail -n 30 $(COSIM_DIR)/vlnggen/vlnggen.log >&2; \
	    echo "cosim: ngspice vlnggen (verilator) did not build pzcal_cosim.so" >&2; exit 1; }
	mv $(COSIM_DIR)/vlnggen/pzcal_cosim.so $@

cosim-check: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_check.sp

logic:
	sh tests/logic/run.sh
