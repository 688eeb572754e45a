# ============================================================================
# test_merge_units.py  unit merging on small extracted netlists
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_units.py"
CASES = ROOT / "tests" / "cases" / "merge_units"


def run(source, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                            capture_output=True, text=True)
    return result, output


def merge(name, tmp_path):
    result, output = run(CASES / name, tmp_path)
    assert result.returncode == 0, result.stderr
    return output.read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:6], {key: float(value) for key, value in params.items()})
    return found


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def test_three_units_become_one_instance(tmp_path):
    lines = merge("known.spice", tmp_path)
    found = devices(lines)
    assert sorted(found) == ["X0", "X1"]

    nets, params = found["X0"]
    assert nets == ["out", "gate", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert params["mult"] == params["m"] == 3
    assert params["w"] == 2 and params["l"] == 1
    assert params["ad"] == pytest.approx(3.0)
    assert params["as"] == pytest.approx(4.0)
    assert params["pd"] == pytest.approx(5.0)
    assert params["ps"] == pytest.approx(6.0)


def test_lone_device_capacitors_and_frame_are_kept(tmp_path):
    source = (CASES / "known.spice").read_text().splitlines()
    lines = merge("known.spice", tmp_path)
    kept = [line for line in source if not line.startswith("X") or line.startswith("X1 ")]
    assert [line for line in lines if not line.startswith("X0 ")] == kept


@pytest.mark.parametrize("first, second", [("X0", "X1"), ("X1", "X0")])
def test_swapped_drain_and_source_merge(tmp_path, first, second):
    source = (CASES / "swapped.spice").read_text().splitlines()
    cards = {line.split()[0]: line for line in source if line.startswith("X")}
    body = [line for line in source if not line.startswith("X")]
    at = body.index(next(line for line in body if line.startswith(".subckt"))) + 1
    case = tmp_path / "case.spice"
    case.write_text("\n".join(body[:at] + [cards[first], cards[second]] + body[at:]) + "\n")

    result, output = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(output.read_text().splitlines())
    assert list(found) == [first]
    nets, params = found[first]
    assert params["mult"] == params["m"] == 2

    # Junctions at A total 1 + 9 um2 and 10 + 90 um, at B 3 + 5 and 30 + 50.
    at_a, at_b = (5.0, 50.0), (4.0, 40.0)
    drain, source = (at_a, at_b) if nets[0] == "A" else (at_b, at_a)
    assert nets[2] == ("B" if nets[0] == "A" else "A")
    assert (params["ad"], params["pd"]) == pytest.approx(drain)
    assert (params["as"], params["ps"]) == pytest.approx(source)


def test_devices_that_differ_stay_apart(tmp_path):
    source = (CASES / "distinct.spice").read_text().splitlines()
    lines = merge("distinct.spice", tmp_path)
    assert lines == source


def test_counted_units_and_suffixes(tmp_path):
    found = devices(merge("counted.spice", tmp_path))
    assert list(found) == ["X0"]
    nets, params = found["X0"]
    assert params["mult"] == params["m"] == 3
    assert params["w"] == pytest.approx(4.8)
    assert params["ad"] == pytest.approx((2 * 1.392 + 4.176) / 3)
    assert params["pd"] == pytest.approx((2 * 10.18 + 30.54) / 3)
    assert params["ps"] == pytest.approx((2 * 10.18 + 30.54) / 3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "garbled_terminals.spice", "garbled_value.spice", "garbled_capacitor.spice",
    "truncated.spice", "no_such_netlist.spice",
])
def test_bad_input_fails(tmp_path, name):
    result, output = run(CASES / name, tmp_path)
    assert result.returncode != 0
    assert "merge_units:" in result.stderr
    assert not output.exists()


def test_empty_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    result, output = run(empty, tmp_path)
    assert result.returncode != 0
    assert not output.exists()
