# ============================================================================
# line.py  nominal ratio-to-temperature line fixed at typical
# ============================================================================

# Least-squares line of T_P/T_N over 0 to 70 C from the linearity bench at tt,
# schematic, TRIM = 16 (signoff sim signoff/livetherm.toml linearity --corner tt).
SLOPE_PER_K = None
RATIO_AT_35C = None
