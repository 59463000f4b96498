# Real-number model: parameter sets and long records, outside CI
# Each corner's parameters come from a fresh model bench run, which the records then use.
# The results go in doc/datasheet.md with the run that made them.

.PHONY: model-runs model-params model-conversions model-sweep

MODEL_OUT := build/signoff/model
MODEL_CORNERS := tt ss ff fs_rc_low ss_rc_low
model_params = $(MODEL_OUT)-$(1)/spec/model/$(1)/model_params.txt

# A corner whose model bench misses a row still writes its parameters; a run that writes
# none stops the targets below.
model-runs: cosim gds
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_OUT)-$$corner \
	    || echo "model bench at $$corner missed a row or failed"; \
	done

model-params:
	$(PYTHON) benches/model/params.py $(foreach corner,$(MODEL_CORNERS),$(corner)=$(call model_params,$(corner))) \
	  --source "model bench at tt, ss, ff, fs_rc_low and ss_rc_low on the extracted core" --out model/thermo_model_corners.svh

# 1000 full-window conversions at 27 C, tt and ss
model-conversions:
	$(PYTHON) benches/model/records.py $(call model_params,tt) --corner tt --conversions 1000 --temp 27
	$(PYTHON) benches/model/records.py $(call model_params,ss) --corner ss --conversions 1000 --temp 27

# one conversion at every degree from -40 to 85 C, tt, ss and ff
model-sweep:
	$(PYTHON) benches/model/records.py $(call model_params,tt) --corner tt --sweep \
	  --out build/records/sweep-tt.csv
	$(PYTHON) benches/model/records.py $(call model_params,ss) --corner ss --sweep \
	  --out build/records/sweep-ss.csv
	$(PYTHON) benches/model/records.py $(call model_params,ff) --corner ff --sweep \
	  --out build/records/sweep-ff.csv
