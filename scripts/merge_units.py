#!/usr/bin/env python3
# ============================================================================
# merge_units.py  parallel kit transistors merged into multiplied instances
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)
SCALE = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
JUNCTIONS = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def cards(text, path):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"{path}:{index}: continuation with no card before it")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([index, raw])
    return lines


def transistor(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: '{word}' is not a key=value parameter")
        key = key.lower()
        if key in params:
            raise NetlistError(f"{where}: parameter {key} given twice")
        params[key] = value

    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    values = {key: number(params[key], where) for key in ("w", "l") + JUNCTIONS if key in params}
    if values["w"] <= 0 or values["l"] <= 0:
        raise NetlistError(f"{where}: w and l must be positive")

    counts = {number(params[key], where) for key in COUNTS if key in params}
    if len(counts) > 1:
        raise NetlistError(f"{where}: m and mult differ")
    units = counts.pop() if counts else 1.0
    if units < 1 or units != int(units):
        raise NetlistError(f"{where}: unit count {units:g} is not a whole number")

    others = tuple(sorted((key, value.lower()) for key, value in params.items()
                          if key not in ("w", "l") + JUNCTIONS + COUNTS))
    return {
        "name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": model, "values": values, "units": int(units), "others": others,
    }


def group_key(device):
    drain, source = device["drain"].lower(), device["source"].lower()
    return (device["model"].lower(), device["values"]["w"], device["values"]["l"],
            device["gate"].lower(), device["bulk"].lower(),
            tuple(sorted((drain, source))), device["others"])


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def merge(text, path="netlist"):
    lines = cards(text, path)
    keywords = [line.split()[0].lower() for _, line in lines if line.strip()]
    subckts, ends = keywords.count(".subckt"), keywords.count(".ends")
    if subckts != 1 or ends != 1:
        raise NetlistError(f"{path}: expected one .subckt and one .ends, found {subckts} and {ends}")

    groups = {}
    order = []
    for index, line in lines:
        words = line.split()
        where = f"{path}:{index}"
        if not words or words[0].startswith("*") or words[0].startswith("."):
            order.append(("line", line))
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and KIT_FET.match(words[5]):
            device = transistor(words, where)
            device["line"] = line
            key = group_key(device)
            if key not in groups:
                groups[key] = []
                order.append(("group", key))
            groups[key].append(device)
        elif kind == "X" and any(KIT_FET.match(word) for word in words[1:]):
            raise NetlistError(f"{where}: kit transistor with a garbled terminal list")
        elif kind == "C":
            if len(words) < 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            number(words[3], where)
            order.append(("line", line))
        else:
            order.append(("line", line))

    if not groups:
        raise NetlistError(f"{path}: no kit transistors")

    output = []
    for kind, item in order:
        output.append(item if kind == "line" else merged_card(groups[item]))
    devices = sum(len(group) for group in groups.values())
    return "\n".join(output) + "\n", devices, len(groups)


def merged_card(group):
    first = group[0]
    if len(group) == 1:
        return first["line"]

    # Junctions follow the terminal, so a device drawn with drain and source
    # the other way round adds its ad to the group's as.
    units = sum(device["units"] for device in group)
    totals = {key: 0.0 for key in JUNCTIONS}
    present = {key for key in JUNCTIONS if key in first["values"]}
    for device in group:
        if {key for key in JUNCTIONS if key in device["values"]} != present:
            raise NetlistError(f"{device['name']}: junction parameters differ from {first['name']}")
        swapped = device["drain"].lower() != first["drain"].lower()
        for key in present:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            totals[key] += device["values"][other] * device["units"]
    values = dict(first["values"])
    for key in present:
        values[key] = totals[key] / units
    return card(first, values, units)


def card(device, values, units):
    words = [device["name"], device["drain"], device["gate"], device["source"],
             device["bulk"], device["model"]]
    for key in JUNCTIONS:
        if key in values:
            words.append(f"{key}={values[key]:.10g}")
    words.append(f"w={values['w']:.10g}")
    words.append(f"l={values['l']:.10g}")
    words.extend(f"{key}={value}" for key, value in device["others"])
    words.append(f"mult={units} m={units}")
    return " ".join(words)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Merge parallel kit transistors of a flat extracted netlist.")
    parser.add_argument("netlist", help="flat netlist as Magic extracts it")
    parser.add_argument("output", help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        text, devices, instances = merge(path.read_text(), str(path))
    except (NetlistError, UnicodeDecodeError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1

    # Written beside the target and renamed, so a failed run leaves no
    # stale netlist for make to trust.
    output = Path(args.output)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    print(f"merge_units: {devices} transistors into {instances} instances, {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
