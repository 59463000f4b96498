# Conversion counter: d_cosim image and logic testbench

COSIM_IMAGE := build/cosim/thermo_counter

.PHONY: cosim logic-test

cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/thermo_counter_cosim.sv rtl/thermo_counter.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

logic-test:
	bash tests/logic/run.sh
