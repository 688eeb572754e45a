# ============================================================================
# waves.py  reading ngspice wrdata tables and bench logs
# ============================================================================

import re

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    width = len(header)
    try:
        data = np.array([[float(item) for item in row] for row in lines[1:]])
    except ValueError:
        raise WaveError(f"{path}: a data row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise WaveError(f"{path}: rows do not match the {width} named columns")

    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise WaveError(f"{path}: no column {name}")
        columns[name] = data[:, header.index(key)]
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    """Every `name = number` line of a bench log; a repeated name keeps its last value."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise WaveError(f"{path}: garbled figure line {line.strip()!r}") from None
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    return figures
