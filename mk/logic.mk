# Conversion logic: d_cosim image of the counter, curvature constant and testbenches

COSIM_IMAGE := build/cosim/thermo_counter

.PHONY: cosim logic-test curvature-rtl

cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): rtl/thermo_counter_cosim.sv rtl/thermo_counter.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# the logic's curvature constant, from the committed curvature file
curvature-rtl:
	$(PYTHON) benches/measure.py curvature-rtl benches/curvature.txt --out rtl/thermo_curvature.svh

logic-test:
	bash tests/logic/run.sh
