# ============================================================================
# crossings.mk  block benches at the corner crossings, outside CI
# ============================================================================

CROSSING_BUILD := build/crossings
CROSSING_RUNS  := startup:ss_cold_low startup:ff_hot_low startup:cap_high startup:cap_low \
                  mirror:ss_cold_low mirror:ff_hot_low mirror:cap_high mirror:cap_low \
                  linearity:sf linearity:fs linearity:ss_nominal linearity:ff_nominal

.PHONY: crossings

# Four runs at a time, each in its own folder, and one summary at the end.
crossings: all
	@mkdir -p $(CROSSING_BUILD)
	@printf '%s\n' $(CROSSING_RUNS) | xargs -P 4 -I{} bash -c \
	  'bench=$${1%%:*}; corner=$${1##*:}; \
	   signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	     --out $(CROSSING_BUILD)/$$bench.$$corner > $(CROSSING_BUILD)/$$bench.$$corner.log 2>&1; \
	   echo "$$bench at $$corner: exit $$?"' _ {}
	@for log in $(CROSSING_BUILD)/*.log; do echo "== $$log"; grep -v '^$$' $$log; done
