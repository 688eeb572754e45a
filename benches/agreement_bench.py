#!/usr/bin/env python3
# ============================================================================
# agreement_bench.py  model period ratio against the transistor core
# ============================================================================

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from livetherm import measure, model, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

TEMPS      = (0, 35, 70)
RUN_END    = 1450e-6
FIRST_READ = 900e-6

# The core at TRIM = 16 in the normal state, as the model predicts it. Each
# temperature starts from 0 V, since a transient cannot change temperature.
CORE_DECK = """agreement core run
.include {header}
.include {netlist}
.include {root}/spice/livetherm_core.spice

vdd     vdd 0  {{vdd}}

* Controller outputs at their reset values
rtrim4  trim4 vdd  1k
rtrim3  trim3 0    1k
rtrim2  trim2 0    1k
rtrim1  trim1 0    1k
rtrim0  trim0 0    1k
rswap   swap  0    1k
rchop   chop  0    1k

xcore vdd trim4 trim3 trim2 trim1 trim0 swap chop clk_p clk_n vdd 0 livetherm_core

cload_p clk_p 0  2f
cload_n clk_n 0  2f

.save v(clk_p) v(clk_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU: T_P, T_N and their ratio as the default solver gives them, to six
* digits, on the sensor deck at tt and 35 C, in two thirds of its time
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
foreach t {temps}
  option temp=$t
  tran 1u {end} 0 uic
  wrdata core_{{$t}}.txt clk_p clk_n
  destroy all
end
.endc
.end
"""


def core_ratios(folder, vdd):
    """T_P/T_N of the transistor core at each temperature."""
    deck = folder / "agreement_core.sp"
    deck.write_text(CORE_DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                     netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                                     temps=" ".join(str(temp) for temp in TEMPS),
                                     end=f"{RUN_END * 1e6:g}u"))
    log = folder / "agreement_core.log"
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        fail(f"ngspice stopped with code {result.returncode} on the core run, see {log}")

    ratios, faults = [], 0
    for temp in TEMPS:
        rings = Rings(folder / f"core_{temp}.txt", vdd / 2)
        ratios.append(rings.ratio(FIRST_READ, rings.end))
        faults += rings.edge_faults(FIRST_READ)
    return ratios, faults


def main():
    folder = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The model takes the corner's table of path factors, as in the sample
    # runs, and this run's own path runs check the table.
    try:
        measured = model.fit_blocks(folder, path_runs=True)
        table = model.read_path_table(measured.settings["corner"])
        fit = model.with_path_factors(measured, table)
        table_error = model.path_factor_error_pct(table, {"ring_p": measured.ring_p.path, "ring_n": measured.ring_n.path})
        predicted = [model.ratio(fit, temp, vdd) for temp in TEMPS]
        simulated, faults = core_ratios(folder, vdd)
        error = measure.ratio_error_pct(predicted, simulated)
    except (measure.MeasureError, waves.WaveError, model.ModelError) as error:
        fail(str(error))

    for temp, core, prediction in zip(TEMPS, simulated, predicted):
        emit(f"core_ratio_{temp}c", core)
        emit(f"model_ratio_{temp}c", prediction)
    emit("edge_faults", faults)
    emit("path_table_error_pct", table_error)
    emit("ratio_error_pct", error)


if __name__ == "__main__":
    main()
