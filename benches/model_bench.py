#!/usr/bin/env python3
# ============================================================================
# model_bench.py  error model of this corner and sample
# ============================================================================

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import blocks, controller, model  # noqa: E402
from livetherm.bench import emit, fail, run_folder  # noqa: E402


def report(fit, found, budget):
    """Plain-text lines on what the figures rest on."""
    settings = fit.settings
    print(f"model at {settings['corner']}, seed {settings['seed']}, from block runs of the rings and the "
          f"mirror at {', '.join(f'{temp:g}' for temp in blocks.TEMPERATURES)} C and "
          f"{settings['vdd']:g} V, quadratic in temperature between them")
    print("trim codes 0 to 31 run at 35 C, applied as ratios at the other temperatures")
    print("1.62, 1.8 and 1.98 V run at 35 C, applied as factors at the other temperatures")
    for name, state in fit.mirror.runs.settling.items():
        print(f"mirror settling, {name[0]} state at {name[1]:g} C: {100 * state:.4f}% over its last read")
    for ring, law in (("ring P", fit.ring_p), ("ring N", fit.ring_n)):
        for temp, charge, delay in zip(law.temps, law.charge, law.delay):
            print(f"{ring} at {temp:g} C: Q {charge * 1e15:.1f} fC, t0 {delay * 1e6:.3f} us")
        for vdd, factor in zip(law.supplies, law.supply_factor):
            print(f"{ring} at 35 C and {vdd:g} V: period {100 * (factor - 1):+.4f}% against the corner supply")
    for ring, law in (("ring P", fit.ring_p), ("ring N", fit.ring_n)):
        factors = ", ".join(f"{factor:.6f}" for factor in law.path)
        print(f"{ring} path factors at 0, 35 and 70 C, from the corner's table of the die without mismatch: {factors}")
    print(f"production trim at 35 C and 1.8 V: code {found.production_trim}, W_35 {found.word_35:.6f}")
    for (temp, vdd), trim in sorted(found.trims.items()):
        worst = [found.readings[(temp, vdd, read)] for read in model.READ_TEMPERATURES]
        print(f"power-up at {temp:g} C and {vdd:g} V: code {trim}, IREFP/IREFN error "
              f"{found.cal_errors[(temp, vdd)]:+.4f}%, reading errors {min(worst):+.3f} to {max(worst):+.3f} C")

    if fit.noise is not None:
        period_p, _ = model.periods(fit, settings["temp"], settings["vdd"])(16, 0, 0)
        print(f"ratio noise over one ring P period, estimate from .noise of the ring currents: "
              f"{1e6 * model.ratio_noise(fit, period_p):.2f} ppm rms")
        print(f"ratio noise over one conversion at LENGTH 14, estimate from .noise: "
              f"{1e6 * model.ratio_noise(fit, 2 ** model.LENGTH * period_p):.2f} ppm rms")

    lines = budget["lines"]
    print(f"error budget in C at the simulated sensitivity of {budget['sensitivity_pct_per_k']:.4f}%/K "
          "(model from block runs)")
    print(f"  curvature against the fixed line      {lines['curvature']:.3f}")
    print(f"  slope against the nominal slope       {lines['slope']:.3f}")
    print(f"  supply, 1.62 to 1.98 V at 35 C        {lines['supply']:.3f}")
    print(f"  calibration residual                  {lines['calibration']:.3f}")
    print(f"  quantisation, one count at LENGTH 14  {lines['quantisation']:.3f}")
    if "jitter" in lines:
        print(f"  jitter, 3 sigma, estimate from .noise {lines['jitter']:.3f}")
    else:
        print("  jitter: no .noise estimate in this run")
    print(f"  total                                 {lines['total']:.3f}")


def main():
    folder = run_folder()
    try:
        fit = model.fit_blocks(folder)
        found = model.errors(fit, controller, seed=fit.settings["seed"])
        budget = model.budget(fit, found)
    except (model.ModelError, controller.ControllerError) as error:
        fail(str(error))

    figures = {"error_high_c": found.high, "error_low_c": found.low, "cal_error_pct": found.cal_error}
    if not all(math.isfinite(value) for value in figures.values()):
        fail(f"a figure is not a number: {figures}")

    report(fit, found, budget)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model bench CPU time: {sum(use.ru_utime + use.ru_stime for use in usage):.1f} s")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
