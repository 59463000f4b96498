# Review runs outside CI: crossings of the corners and mismatch
# Every run keeps its own folder under build/signoff/review/. A target goes through all of its
# runs and fails at the end if any of them failed or missed a row.

.PHONY: crossings mismatch

CROSSINGS := benches/review/crossings.toml
REVIEW_OUT := build/signoff/review
# ngspice runs side by side within one signoff call
REVIEW_JOBS ?= 3

# each block's shortest bench at the crossings, and tempco over process and supply
CROSSING_CORNERS := ss_cold_198 ff_hot_162 ss_rc_low ff_rc_high
CROSSING_BENCHES := startup bias_tempco cmp_headroom deadtime osc proof iforce
TEMPCO_CORNERS := tt_162 tt_198 ss_162 ss_198 ff_162 ff_198 sf_162 sf_198 fs_162 fs_198 sf_198_rc_high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(bench)@$(corner))) \
  $(foreach corner,$(TEMPCO_CORNERS),tempco@$(corner))

crossings: cosim
	@failed=""; \
	for run in $(CROSSING_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $$corner --samples 0 -j $(REVIEW_JOBS) \
	    --out $(REVIEW_OUT)/$$bench-$$corner || failed="$$failed $$run"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed or missed a row:$$failed"; exit 1; fi

# fixed-seed mismatch on the extracted core, through the project's own configuration
mismatch: cosim gds
	@failed=""; \
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 10 -j $(REVIEW_JOBS) \
	  --out $(REVIEW_OUT)/tempco-tt-mismatch || failed="$$failed tempco"; \
	$(SIGNOFF) sim $(CONFIG) startup --corner ss --samples 5 --at ramp_us=1,100 -j $(REVIEW_JOBS) \
	  --out $(REVIEW_OUT)/startup-ss-mismatch || failed="$$failed startup"; \
	if [ -n "$$failed" ]; then echo "mismatch failed or missed a row:$$failed"; exit 1; fi
