=============================
livetherm design review table
=============================

1 Scope
=======

The plan of livetherm was reviewed before design by reading and arithmetic, from the specification and the plan alone. The findings were fixed in the plan, and no requirement was eased. Section 2 holds the first review (R1 to R11) and section 3 a second review of the same plan (S1 to S5), made when the first circuit was being built. Section 4 holds the review of the first circuit (C1 to C10) and section 5 that of the start-up search, the error model and the controller's flow (M1 to M7). Each entry gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Pending" names the part that will cover a case once it is built, and each pending part stands in ``signoff/pending``.

2 First review
==============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A conversion counted in three gated windows (normal, swapped with CHOP low and high) adds up to three counts of quantisation. At LENGTH 4 the count misses 1 LSB in 16% of runs, and a calibration comparison is a third of a trim step off.
     - serious
     - Every count (conversion, A, B) is one continuous window. Both counters run through the SWAP and CHOP changes.
     - RTL counter test in ``make check`` (incommensurate clocks, random phase, \|CODE − M·R\| ≤ 1). Rows function_tt and function. Model row cal_error.
   * - R2
     - A trip device's threshold offset scales R by 1 + ΔV/V(T). The 35 C trim removes only its 35 C part. With trip devices of 1 to 4 µm² the 3σ error at the range ends is 1.2 to 3.1 C.
     - serious
     - Trip devices of at least 20 µm², C0 near 1 pF, and a 0.5 C budget line of their own.
     - Ring schematics (sizes beside each trip device). Model inaccuracy rows: pending.
   * - R3
     - Timing-node leakage allowed at 0.1% of the ring current leaves 0.9 to 1.8 C at 70 C, because leakage grows tenfold from 35 to 70 C and the trim removes a tenth of it.
     - serious
     - Net leakage difference of the two rings under 0.02% of the ring current at ff, 1.98 V, 70 C. Long-channel devices on every timing node.
     - Project row leakage (bench leakage) at the fast corner.
   * - R4
     - A timing node saw the LN or LP cascode in the normal state and a turnaround drain in the swapped state. About 1 fF of difference moves the search's end point by 1.6 to 2.6%.
     - serious
     - One common final cascode for each ring. The steering switches act at its source.
     - Project row swap (bench swap): A/B from the rings in both states against x² from the mirror's DC currents, within 0.1%.
   * - R5
     - Channel lengths of 10 to 50 µm have no model in this kit (bins stop at 20.2 µm), so every run would stop.
     - serious
     - L at most 20 µm, longer channels as series stacks.
     - Every bench run. The trim weights are series stacks of the 20 µm unit.
   * - R6
     - An LSB weight built in a narrower width bin than the LP base carries another temperature coefficient, which moves the step by 1.4 times from 0 to 70 C.
     - serious
     - LP base and every trim weight built from one unit device in one bin, ratios by unit count and series stacking. Step 0.2315%.
     - Rows trim_step, trim_range_low and trim_range_high at every corner.
   * - R7
     - Four ratio devices of 1000 µm² give σ(IREFP/IREFN) of 0.92 to 0.99% at 0 C, so 3σ is 2.75 to 2.96% against ±3%.
     - major
     - PMOS units about 2500 µm² and NMOS units about 1200 µm² in each ratio device.
     - Row mirror_spread, 30 fixed-seed samples at every corner.
   * - R8
     - About 100 flip-flops clocked at 67 to 100 kHz draw 150 to 250 nA and lose the 0.8 µW stretch row.
     - major
     - Rings slowed to 10 to 20 kHz. Registers that load once a count are clocked through dlclkp gates.
     - Rows power and power_stretch, with the controller's share printed beside the total.
   * - R9
     - A sensor run at LENGTH 4 simulated about 150 slow periods with the controller as transistors, an estimated 8 to 36 minutes.
     - major
     - Warm-up of 2^(LENGTH−6) periods, at least 4. One tt run is timed before the benches are fixed.
     - CI prints the time of one sensor run.
   * - R10
     - The bench table came to 167 CPU minutes and the CI run to about 29 minutes before layout.
     - major
     - Short benches. CI prints its own wall time.
     - CI wall time, printed by ``.ci/run``.
   * - R11
     - With \|Vthp\| near 1 V ring P is twice as slow as first planned. At slow and 0 C a period can pass 330 µs and leave fewer than two periods in the 1 ms start-up row.
     - major
     - Iref at least 10 nA at slow and 0 C, T_P under 330 µs there.
     - Row startup_rings at the slow corner. The mirror bench prints iref_na.

3 Second review
===============

A second reading of the plan found the cases below. Each was checked with the shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the section 5 thresholds and their slopes, a slow corner that raises both thresholds by 30 mV lowers the ratio's slope by 14%, against 1.7% allowed. A one-point trim then leaves about 4.9 C at the range ends.
     - serious
     - The single 35 C reading must set gain and offset through one fixed rule that predicts the slope from W. The rule belongs to the model and the host conversion.
     - Slope printed by the linearity bench at tt, slow and fast. Model inaccuracy rows: pending.
   * - S2
     - Vthp/Vthn with linear thresholds bows by about 1.4 C about its best-fit line over eight temperatures, against the 1.2 C row, because the ratio divides by Vthn.
     - serious
     - Convert T_N/T_P if the simulated bow of T_P/T_N misses, and trim to the typical word at 35 C.
     - Row nonlinearity (schematic item at every corner; extracted item pending).
   * - S3
     - Without cascodes of their own, LP and LN see Vsd near 0.2 V in the normal state and up to 1.35 V when they drive a turnaround. With a 200 V Early voltage IREFP moves 0.58% and IREFN 0.35%, and the search settles 0.11% off.
     - serious
     - A fixed cascode on LN and on LP ahead of the steering switches.
     - Project row swap.
   * - S4
     - SWAP and CHOP crossed in the livetherm netlist leave three quarters of each conversion in the normal state, and the calibration settles at x = sqrt(t). Every row still passes.
     - serious
     - The steering bench runs the livetherm netlist as built, with the controller's RTL in d_cosim and TRIM held at code 0 in place of a mismatch seed, so IREFP sits 3.7% below IREFN and the swapped half reads a period ratio about 7.8% higher. The ratio in each quarter of the window, from edge times, shows the state it ran in.
     - Project rows steering_step and steering_spread, and the planted fault that crosses SWAP and CHOP at the core (``tests/faults/livetherm_swap_chop_crossed.patch``).
   * - S5
     - LENGTH 10 shortens each calibration count to 128 periods, so a trim step is 1.2 counts and the search residual reaches 0.3%.
     - serious
     - Calibration counts of 2048 periods for every LENGTH from 8 to 14. Shortened searches only at LENGTH 4 to 7, which are test lengths.
     - The search is not built yet (pending). The rule is part of its description in the datasheet.

4 Review of the first circuit
=============================

The first whole circuit was reviewed from its schematics, netlists, benches and waveforms, by arithmetic from the kit's model cards, and by short runs of the two rings alone on equal bench currents. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ratio's slope dR/dT differs by about 9% at sf and 7% at fs from tt. A 35 C offset trim on the typical line then leaves about ±3 C at 0 and 70 C there, and a gain trim leaves 5 to 7 C.
     - serious
     - The single 35 C trim is an offset on the nominal line fixed at typical. The linearity bench runs at sf, fs, ss and ff over 0 to 70 C outside CI.
     - ``make crossings`` (results in the design notes, section 4: with the extracted rings and mirror the slope moves by at most 3.4%, and the offset trim leaves up to 1.2 C at the range ends at sf). Model inaccuracy rows at sf and fs: pending.
   * - C2
     - START and KICK keep their charge after a supply dip that stops the generator, so MKP and MKG stay off and the generator can stay in its zero-current state for seconds.
     - serious
     - A re-arm path that discharges both nodes and leaves the running generator unloaded.
     - Brown-out bench and project row brownout_rings at every corner.
   * - C3
     - The controller netlist had never counted right at transistor level, and the power row had no figure.
     - serious
     - A power bench that runs the synthesised netlist as transistors over one LENGTH 4 conversion within the bench time, and prints its CODE error against the edge-time ratio.
     - Locked row power and project rows power_count and power_edges. The whole sensor with the netlist in one run took 35 CPU minutes and ngspice upset the netlist's flip-flops where a ring edge cut the time step, so the bench runs the netlist alone on ideal clocks at the core's ring periods (design notes, section 3.3).
   * - C4
     - The clean-clone CI took 83 minutes, and three bench runs stopped at their 30-minute limit, so their rows were never judged.
     - serious
     - One settling start per deck with the states stepped inside the run, abstol 1e-15, and parallel units merged into single kit instances with mult = m = N.
     - CI wall time and the table of the ten slowest runs that ``.ci/run`` prints. The clean-clone CI run on 7c6b195 took 66 minutes with no run stopped at its limit; the 30-minute and 200-CPU-minute aims are not met (369 CPU minutes for the sign-off, design notes, section 6).
   * - C5
     - R moves by about −1.5% for each doubling of the ring current, so the generator's own temperature law enters the slope.
     - major
     - The model takes each ring's period at two currents.
     - The ring block benches print each ring's period at 20 and 25 nA and the fitted Q and t0 (design notes, section 5). The model fits Q and t0 at 0, 35 and 70 C, and scales each ring's law by its period on the mirror's own output path. Row model_agreement (M7).
   * - C6
     - The first sensor window opened 300 µs after reset, while ring N's period was still 7% short.
     - major
     - The controller waits 32 ring P periods after reset (4 at the test lengths) and then runs the search, so the first conversion opens about 40 periods after reset at LENGTH 4, when the generator has settled.
     - Project row sensor_drift at every corner, with the search in place. Logic bench rows (the wait is part of every case).
   * - C7
     - A 5 ns runt on CLK_P in the start-up bench at slow, and a split period at ss, 0 C and 1.62 V with default tolerances, would each miscount, and nothing reported them.
     - major
     - Every bench that reads ring edges prints edge_faults: rising edges that split a period against the median of the five around it, and pulses under 100 ns.
     - Project rows sensor_edges, linearity_edges, supply_edges, swap_edges, startup_edges, steering_edges and brownout_edges, each held at zero.
   * - C8
     - The trim_step figure averages 31 steps, but the 15-to-16 step compares one unit with 15/16 of another and can reach about 0.42% at 3σ.
     - major
     - The mirror bench prints its largest and smallest single step beside the average.
     - Figures largest_step_pct and smallest_step_pct of the mirror bench at every corner and sample. The model takes all 32 codes as simulated, and its cal_error row holds the search's result at every corner and sample.
   * - C9
     - The budget assumed a sensitivity of 0.1%/K, and the circuit has about 0.08%/K, so every line of the budget grows by 25%.
     - major
     - The model recomputes the budget at the simulated sensitivity of each corner.
     - The model prints its budget at each corner's own sensitivity. Model inaccuracy rows: met at tt, missed at slow and fast, listed in ``signoff/pending``.
   * - C10
     - The supply bench read each supply 300 µs after a step, before the generator settled (−3.9 and −5.0 C/V at tt and fast).
     - major
     - Each supply starts alone, read over its last 0.75 ms.
     - Rows supply_sensitivity and supply_settling.

5 Review of the search, the model and the flow
==============================================

The start-up search, the error model and the controller's flow were reviewed as they were built, from the RTL, the model's equations and short runs of each. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A search that starts the next trial code on the edge that closes a B window decides on a count that has not yet passed the ring N synchroniser, so every decision after the first uses the previous pair's B.
     - serious
     - A turnaround of two ring P periods in the swapped state follows each B window, and its count is dropped.
     - Logic bench rows logic_bench and logic_checks, on the RTL and the gate netlist against the controller's exact twin.
   * - M2
     - A neighbour check on the wrong side of the last trial code counts a code that does not bracket the crossing.
     - major
     - The neighbour is one code up when the last bit was kept and one code down when it was cleared.
     - Logic bench, and the planted fault ``tests/faults/livetherm_ctrl_neighbour_side.patch``.
   * - M3
     - The search toggles SWAP before the first conversion, so a bench that takes the first SWAP fall as the end of the count window reads a search window.
     - major
     - The sensor, power and steering figures take the window that closes on the last SWAP fall before DONE first rises.
     - Unit test of the window reading (``tests/test_bench.py``). Rows function_tt, function and power_count.
   * - M4
     - Each conversion opens on the step back from a swapped state, and ring N's first period of the window is 9% long, so a drift read over the first quarter reads the steering step as drift (0.3 to 1.0% at tt).
     - minor
     - The drift read leaves out the window's first ring P period. The steering rows judge the step.
     - Project row sensor_drift, and its unit test.
   * - M5
     - A search at TRIM code 0 in the steering bench, or a full search before the power bench's conversion, adds about 5 ms of simulated time to runs that read only the conversion. In the sensor bench the full search made each run 26 ring P periods, about 44% of it, longer.
     - minor
     - A testbench wrapper (``benches/ctrl_one_pair_cosim.sv``) holds the RTL's pair counter at the last pair, so one pair runs, in the sensor, steering and power benches. The product is unchanged, and the power bench's controller netlist runs the whole search.
     - Rows function_tt, function, sensor_drift, steering_step, steering_spread and power. Row power_count, on PWL clocks with a breakpoint at each edge: CODE 28 against 27.93 (design notes, section 3.3).
   * - M6
     - A circuit slip in one block that the swap-averaged conversion hides (one unit of LP left out) moves no inaccuracy figure.
     - major
     - The model runs the search on the mirror's simulated codes, so cal_error reads the leg ratio that the search cannot reach.
     - Rows cal_error and cal_error_nominal (the die without mismatch at each corner), and the planted fault ``tests/faults/mirror_lp_unit_missing.patch``, which the fault check runs on cal_error_nominal.
   * - M7
     - The model's T_P is 0.30 to 0.32% longer than the core's at tt, while T_N agrees within 0.04%.
     - major
     - On the mirror, the port's swing moves the final cascode's shared source and gate nodes, whose charge returns at each stage start, and the ring runs' bench copy does not show it. The ring laws now take the steady current, and each is scaled at 0, 35 and 70 C by the ring's period in a run of both rings on the mirror (design notes, section 3.6).
     - Row model_agreement: −0.016% at slow and −0.030% at fast in `signoff sim signoff/livetherm.toml agreement`, and −0.021% at tt from the same block runs fitted in a working folder.
