#!/usr/bin/env python3
# ============================================================================
# results_table.py  results table of a sign-off run for the documents
# ============================================================================

# Prints the table of every row at tt, slow and fast from the values.csv
# that `signoff run signoff/livetherm.toml` leaves in its spec folder, as
# Markdown for the README or as an RST list-table for the datasheet:
# `python3 doc/results_table.py build/signoff/livetherm/spec/values.csv md`.
# The README and datasheet tables are pasted from its output.

import collections
import csv
import pathlib
import sys
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")

# Where each row's figure comes from
SOURCES = {
    "model":     "model from block runs (extracted rings and mirror)",
    "agreement": "extracted core against the model",
    "logic":     "RTL and gate netlist (Icarus)",
    "flow":      "routed controller (OpenROAD)",
}
TRANSISTORS = "extracted rings and mirror, bias and buffer schematics"


def limits():
    rows = {}
    for path in ("signoff/livetherm.limits.toml", "signoff/livetherm.toml"):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def span(values):
    low, high = min(values), max(values)
    return f"{low:.3g}" if low == high else f"{low:.3g} to {high:.3g}"


def main():
    if len(sys.argv) != 3 or sys.argv[2] not in ("md", "rst"):
        sys.exit("usage: results_table.py VALUES_CSV md|rst")
    rows = limits()
    values = collections.defaultdict(list)
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values[(record["row"], corner)].append(float(record["value"]))

    table = []
    for name, row in rows.items():
        if row.get("stretch"):
            continue
        cells = [span(values[(name, corner)]) if values.get((name, corner)) else "" for corner in CORNERS]
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        source = SOURCES.get(row["figure"].split(".")[0], TRANSISTORS)
        table.append([name, bound(row), *cells, source])

    header = ["Row", "Limit", *CORNERS, "Source"]
    if sys.argv[2] == "md":
        print("| " + " | ".join(header) + " |")
        print("|" + "---|" * len(header))
        for line in table:
            print("| " + " | ".join(line) + " |")
    else:
        print(".. list-table::\n   :header-rows: 1\n")
        for line in [header, *table]:
            print(f"   * - {line[0]}")
            for cell in line[1:]:
                print(f"     - {cell}".rstrip())


if __name__ == "__main__":
    main()
