# ============================================================================
# line.py  nominal ratio-to-temperature line fixed at typical
# ============================================================================

# Least-squares line of T_P/T_N over 0 to 70 C at tt, TRIM = 16, from
# `signoff sim signoff/livetherm.toml linearity --corner tt` with the
# extracted rings and mirror and the bias schematic.
SLOPE_PER_K = -0.0012650
RATIO_AT_35C = 1.72921


def temperature(ratio):
    """Temperature in C on the nominal line."""
    return 35.0 + (ratio - RATIO_AT_35C) / SLOPE_PER_K
