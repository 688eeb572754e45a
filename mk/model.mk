# ============================================================================
# model.mk  error model over many mismatch samples, outside CI
# ============================================================================

MODEL_BUILD   := build/model
MODEL_SAMPLES ?= 300
MODEL_CORNERS ?= tt sf fs ss_nominal ff_nominal
MODEL_JOBS    ?= 3

.PHONY: sweep

# One corner at a time. Each model run starts two ngspice processes for its
# rings, so MODEL_JOBS runs in parallel take twice as many cores. The skewed
# and 1.8 V process corners come from the crossings configuration, which
# includes the sign-off one. signoff prints each row's 3-sigma figure over
# the samples, and every corner's log is kept, failures too.
sweep: all
	@mkdir -p $(MODEL_BUILD)
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/crossings.toml model --corner $$corner --samples $(MODEL_SAMPLES) -j $(MODEL_JOBS) \
	    --out $(MODEL_BUILD)/$$corner > $(MODEL_BUILD)/$$corner.log 2>&1; \
	  echo "model at $$corner, $(MODEL_SAMPLES) samples: exit $$?"; \
	done
	@for log in $(MODEL_BUILD)/*.log; do echo "== $$log"; grep -v '^$$' $$log; done

# ----------------------------------------------------------------------------
# Path factors
# ----------------------------------------------------------------------------

# Regenerate after any change to the rings, the mirror or their layouts.
# The agreement bench compares the table with its own path runs at the
# sign-off corners.
PATH_RUNS := signoff/livetherm.toml:tt signoff/livetherm.toml:slow signoff/livetherm.toml:fast \
             benches/crossings.toml:sf benches/crossings.toml:fs \
             benches/crossings.toml:ss_nominal benches/crossings.toml:ff_nominal

.PHONY: path-factors

path-factors: all
	python3 scripts/path_factors.py $(PATH_RUNS)
