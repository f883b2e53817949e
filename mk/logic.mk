# decimator model for ngspice d_cosim

LOGIC_DIR = $(BUILD)/logic

.PHONY: logic

logic: $(LOGIC_DIR)/decimator_cosim.so

# Build in a copy of the sources, since vlnggen writes next to them. It names
# its output after the first .v file only, so the wrapper goes in as .v, which
# Verilator still reads as SystemVerilog. ngspice exits 0 when the build fails,
# so check for the library.
$(LOGIC_DIR)/decimator_cosim.so: rtl/decimator.sv rtl/decimator_cosim.sv
	rm -rf $(@D)
	mkdir -p $(@D)
	cp rtl/decimator.sv $(@D)/decimator.sv
	cp rtl/decimator_cosim.sv $(@D)/decimator_cosim.v
	cd $(@D) && ngspice vlnggen decimator_cosim.v decimator.sv
	test -f $@
