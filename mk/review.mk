# Review runs outside CI: the tempco grid, the blocks at crossings of the corners, and mismatch
# Every run keeps its own folder under build/signoff/review/. A target goes through all of its
# runs and fails at the end if any of them failed or missed a row.

.PHONY: crossings crossings-table crossings-supply crossings-blocks mismatch

CROSSINGS := benches/review/crossings.toml
REVIEW_OUT := build/signoff/review
# ngspice runs side by side within one signoff call
REVIEW_JOBS ?= 3

comma := ,
empty :=
space := $(empty) $(empty)
corner_list = $(subst $(space),$(comma),$(strip $(1)))

# tempco on the extracted core at every process, both ends of the supply and low or high passives
GRID ?= $(foreach process,tt ss ff sf fs,$(foreach vdd,162 198,$(foreach rc,low high,$(process)_$(vdd)_rc_$(rc))))
GRID_OUT := $(REVIEW_OUT)/tempco-grid
GRID_TABLE = $(PYTHON) benches/review/grid.py $(GRID_OUT) $(GRID)

# The table is printed whatever the runs gave, so that a failed crossing shows in it.
crossings: gds
	@rm -rf $(GRID_OUT); failed=""; \
	$(SIGNOFF) sim $(CROSSINGS) tempco --corner $(call corner_list,$(GRID)) --samples 0 -j $(REVIEW_JOBS) \
	  --out $(GRID_OUT) || failed="signoff sim"; \
	$(GRID_TABLE) || failed="$$failed table"; \
	if [ -n "$$failed" ]; then echo "crossings failed or missed a row: $$failed"; exit 1; fi

# the supply row at every process with low or high passives; the bench sweeps the supply itself
SUPPLY_GRID := $(foreach process,tt ss ff sf fs,$(foreach rc,low high,$(process)_198_rc_$(rc)))

crossings-supply: gds
	$(SIGNOFF) sim $(CROSSINGS) supply --corner $(call corner_list,$(SUPPLY_GRID)) --samples 0 -j $(REVIEW_JOBS) \
	  --out $(REVIEW_OUT)/supply-grid

# the table again, from the folder of the last grid run
crossings-table:
	@$(GRID_TABLE)

# each block's shortest bench at four crossings, on the extracted core
CROSSING_CORNERS := ss_cold_198 ff_hot_162 ss_rc_low ff_rc_high
CROSSING_BENCHES := startup bias_tempco cmp_headroom deadtime osc proof iforce

crossings-blocks: cosim gds
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench --corner $(call corner_list,$(CROSSING_CORNERS)) --samples 0 \
	    -j $(REVIEW_JOBS) --out $(REVIEW_OUT)/$$bench-crossings || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings-blocks failed or missed a row:$$failed"; exit 1; fi

# fixed-seed mismatch on the extracted core, through the project's own configuration
mismatch: cosim gds
	@failed=""; \
	$(SIGNOFF) sim $(CONFIG) tempco --corner tt --samples 10 -j $(REVIEW_JOBS) \
	  --out $(REVIEW_OUT)/tempco-tt-mismatch || failed="$$failed tempco"; \
	$(SIGNOFF) sim $(CONFIG) startup --corner ss --samples 5 --at ramp_us=1,100 -j $(REVIEW_JOBS) \
	  --out $(REVIEW_OUT)/startup-ss-mismatch || failed="$$failed startup"; \
	if [ -n "$$failed" ]; then echo "mismatch failed or missed a row:$$failed"; exit 1; fi
