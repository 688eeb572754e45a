#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  controller RTL and gates against the exact model
# ============================================================================

import os
import pathlib
import random
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from livetherm import controller, line  # noqa: E402

# ----------------------------------------------------------------------------
# Ring model
# ----------------------------------------------------------------------------

# Ring P period in the normal state, trim step of IREFP and the chopped
# turnaround's mismatch, which moves the swapped current by +/- its value
PERIOD_P      = 100e-6
TRIM_STEP     = 0.00232
CHOP_MISMATCH = 0.0004

# Cases are redrawn until every ring N edge lies this far from a ring P edge
# at which the state or window changes, because the gate netlist's clock to
# output delays would otherwise decide the count.
MARGIN        = 200e-9
SEED          = 20261222

KIT      = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
IVERILOG = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_tb"]
LIBRARY  = ["-l", str(KIT / "primitives.v"), "-l", str(KIT / "sky130_fd_sc_hd.v")]


def ratio(temperature):
    return line.RATIO_AT_35C + line.SLOPE_PER_K * (temperature - 35.0)


def rings(temperature, crossing, step=TRIM_STEP):
    """Periods of both rings with x(trim) = x0 (1 + step (trim - 16)).

    x0 puts A = B at the trim code crossing. Ring P runs on IREFN in the
    normal state and on IREFP when swapped, ring N the other way round.
    """
    k = ratio(temperature)
    x0 = 1.0 / (1.0 + step * (crossing - 16.0))

    def periods(trim, swap, chop):
        x = x0 * (1.0 + step * (trim - 16))
        if not swap:
            return PERIOD_P, PERIOD_P / (k * x)
        swapped = x * (1.0 + (CHOP_MISMATCH if chop else -CHOP_MISMATCH))
        return PERIOD_P / swapped, PERIOD_P / k

    return periods


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# (LENGTH, temperature, crossing code, stop) where stop names the point at
# which reset is asserted: a stage of the search, or "conversion", which is
# one to half a conversion after the first DONE.
PLAN = [
    (4,  0.0,  0.4,  "conversion"),
    (4,  35.0, 30.6, "conversion"),
    (4,  70.0, 12.5, "conversion"),
    (4,  35.0, 20.0, "conversion"),
    (4,  0.0,  -3.0, "conversion"),
    (4,  70.0, 34.0, "conversion"),
    (4,  35.0, 16.0, "settle"),
    (4,  35.0, 7.3,  "normal"),
    (4,  0.0,  25.8, "chopped"),
    (4,  70.0, 3.1,  "turnaround"),
    (4,  35.0, 9.9,  "neighbour"),
    (4,  35.0, 14.2, "quarter"),
    (0,  35.0, 18.4, "conversion"),
    (5,  0.0,  0.4,  "conversion"),
    (5,  35.0, 30.6, "conversion"),
    (5,  70.0, 12.5, "conversion"),
    (5,  35.0, 20.0, "conversion"),
    (5,  0.0,  22.7, "normal"),
    (5,  70.0, 5.5,  "quarter"),
    (7,  0.0,  0.4,  "conversion"),
    (7,  35.0, 30.6, "conversion"),
    (7,  70.0, 12.5, "conversion"),
    (7,  35.0, 20.0, "conversion"),
    (7,  70.0, 27.3, "chopped"),
    (7,  0.0,  8.8,  "conversion"),
    (8,  0.0,  30.6, "conversion"),
    (8,  70.0, 12.5, "conversion"),
    (14, 35.0, 9.6,  "conversion"),
    (8,  35.0, 0.4,  "conversion"),
    (8,  0.0,  20.0, "conversion"),
    (8,  70.0, 16.0, "normal"),
    (8,  35.0, 34.0, "conversion"),
]


def stop_point(length, stop, draw):
    """Ring P rise after which reset is asserted."""
    settle = controller.wait_periods(length)
    window = controller.calibration_periods(length)
    pair = 2 * window + controller.TURNAROUND_PERIODS
    warmup = controller.warmup_periods(length)
    conversion = controller.conversion_periods(length)
    points = {
        "settle":     2,
        "normal":     settle + 2 * pair + window // 2 + 1,
        "chopped":    settle + 3 * pair + window + window // 2 + 1,
        "turnaround": settle + 2 * window + 1,
        "neighbour":  settle + 5 * pair + 1,
        "quarter":    warmup + 3 * conversion // 4 + 1,
        "conversion": warmup + conversion + 3 + draw.randrange(conversion // 2),
    }
    return points[stop]


def build_cases():
    draw = random.Random(SEED)
    cases = []
    for index, (length, temperature, crossing, stop) in enumerate(PLAN):
        periods = rings(temperature, crossing)
        for _ in range(1000):
            phase_p = draw.uniform(0.05, 0.95)
            phase_n = draw.uniform(0.05, 0.95)
            duty_p = draw.uniform(0.3, 0.7)
            duty_n = draw.uniform(0.3, 0.7)
            if min(abs(phase_p - duty_p), abs(phase_n - duty_n)) < 0.02:
                continue
            result = controller.run(periods, length, 1, phase_p, phase_n)
            if result.margin >= MARGIN:
                break
        else:
            raise SystemExit(f"case {index}: no start phases clear of the edges")
        cases.append({
            "index": index,
            "length": length,
            "phase_p": phase_p,
            "phase_n": phase_n,
            "duty_p": duty_p,
            "duty_n": duty_n,
            "stop": stop_point(controller.clamp_length(length), stop, draw),
            "fraction": draw.uniform(0.1, 0.9),
            "result": result,
            "periods": periods,
        })
    return cases


def write_vectors(cases, path):
    lines = [str(len(cases))]
    for case in cases:
        result = case["result"]
        lines.append(
            f"{case['index']} {case['length']} {case['phase_p']:.12f} {case['phase_n']:.12f} "
            f"{case['duty_p']:.6f} {case['duty_n']:.6f} {case['stop']} {case['fraction']:.6f} "
            f"{result.trim_code} {result.codes[0]}")
        lines.append(" ".join(str(decision.trim) for decision in result.decisions))
        for state in range(128):
            period_p, period_n = case["periods"](state >> 2, (state >> 1) & 1, state & 1)
            lines.append(f"{period_p * 1e9:.17g} {period_n * 1e9:.17g}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def compile_views(folder):
    netlist = ROOT / "build/ctrl/livetherm_ctrl.v"
    subprocess.run(["make", "-s", "-C", str(ROOT), "build/ctrl/livetherm_ctrl.v"], check=True)
    sources = {
        "rtl":   [ROOT / "rtl/livetherm_ctrl.sv"],
        "gates": ["-DDUT=livetherm_ctrl_bits", ROOT / "tests/rtl/livetherm_ctrl_bits.sv", netlist],
    }
    programs = {}
    for view, files in sources.items():
        program = folder / f"logic_{view}.vvp"
        subprocess.run([*IVERILOG, "-o", str(program), str(ROOT / "benches/logic_tb.sv"),
                        *map(str, files), *LIBRARY], check=True)
        programs[view] = program
    return programs


def run_views(programs, vectors, folder):
    processes = {}
    for view, program in programs.items():
        log = open(folder / f"logic_{view}.log", "w")
        processes[view] = (subprocess.Popen(["vvp", "-n", str(program), f"+vectors={vectors}"],
                                            stdout=log, stderr=subprocess.STDOUT), log)
    totals = {"checks": 0, "failures": 0, "unknowns": 0}
    for view, (process, log) in processes.items():
        process.wait()
        log.close()
        text = (folder / f"logic_{view}.log").read_text()
        for row in text.splitlines():
            if row.startswith("  case") and not row.endswith(": ok"):
                print(f"{view}: {row.strip()}")
        summary = re.search(r"^summary (\d+) checks (\d+) failures (\d+) unknowns$", text, re.M)
        if process.returncode != 0 or summary is None:
            print(f"{view}: the testbench ended without its summary, see {folder / f'logic_{view}.log'}")
            totals["failures"] += 1
            totals["broken"] = True
            continue
        totals["checks"] += int(summary[1])
        totals["failures"] += int(summary[2])
        totals["unknowns"] += int(summary[3])
        print(f"{view}: {summary[1]} checks, {summary[2]} failed, {summary[3]} unknown")
    return totals


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="logic_bench_"))

    cases = build_cases()
    vectors = folder / "logic_vectors.txt"
    write_vectors(cases, vectors)
    print(f"{len(cases)} cases in {vectors}")

    try:
        programs = compile_views(folder)
    except (subprocess.CalledProcessError, OSError) as error:
        print(f"build failed: {error}", file=sys.stderr)
        return 1

    totals = run_views(programs, vectors, folder)
    print(f"failures = {totals['failures']}")
    print(f"checks = {totals['checks']}")
    print(f"reset_unknowns = {totals['unknowns']}")
    return 1 if totals.get("broken") else 0


if __name__ == "__main__":
    sys.exit(main())
