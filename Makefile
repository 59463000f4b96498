# gerant-thermo: temperature sensor macro on sky130A

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/thermo.toml

.PHONY: all proof test unit logic signoff curvature review plots flow clean

all: cosim gds

include mk/logic.mk
include mk/review.mk
include mk/layout.mk
include mk/model.mk

# whole-circuit conversion at tt: prints COUNT and the pin frequency
proof: cosim gds
	$(SIGNOFF) sim $(CONFIG) proof --corner tt --samples 0

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

logic: logic-test

# the drawn core alone first, then the whole macro on its extraction
signoff: cosim gds
	signoff run signoff/core.toml
	signoff run signoff/thermo.toml

test: unit logic signoff

# curvature constant from the typical corner, written to benches/curvature.txt
# The sim's own verdict is ignored here because the tempco rows still read the old
# constant; a run that leaves no tempco.dat stops the fit with an error.
curvature: gds
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 0 || true
	$(PYTHON) benches/measure.py fit-curvature \
	  build/signoff/thermo.sim.tempco/spec/tempco/tt/tempco.dat \
	  --out benches/curvature.txt \
	  --source "tempco bench at tt, drawn core extracted"
	$(MAKE) curvature-rtl

# review runs too long or special for CI; results go in doc/design_review.rst
review: cosim gds
	$(SIGNOFF) sim benches/review/review.toml bias_tempco --corner tt --samples 0
	$(SIGNOFF) sim benches/review/review.toml vref_dip --corner tt --samples 0
	$(SIGNOFF) sim benches/review/review.toml startup_hold --corner ss --samples 0
	$(SIGNOFF) sim benches/review/review.toml cmp_headroom --corner ss --samples 0 --schematic
	$(SIGNOFF) sim $(CONFIG) deadtime --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) deadtime --corner ss --samples 0
	$(SIGNOFF) sim $(CONFIG) iforce --corner tt --samples 0

# stock OpenROAD flow of the conversion logic, as the flow bench runs it
flow:
	bash flow/run.sh build/flow

clean:
	rm -rf build

# figures of the documentation, from fresh tempco, start-up, noise and model runs; a row
# missed in these runs does not stop the plots, a missing record does
plots: gds model-runs
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(SIGNOFF) sim $(CONFIG) tempco --samples 0 || true
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --samples 0 || true
	$(SIGNOFF) sim $(CONFIG) noise --samples 0 || true
	$(MAKE) model-sweep
	$(PYTHON) doc/plots.py
