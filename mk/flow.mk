# ============================================================================
# flow.mk  controller place and route through ORFS
# ============================================================================

.PHONY: flow

# The script empties its own work folder and reports the routed figures.
flow:
	bash flow/run.sh
