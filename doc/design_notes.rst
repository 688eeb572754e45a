=======================
livetherm design notes
=======================

1 Design failures
=================

Each failure met while the first circuit was built is listed below with its cause and its fix. Figures are from schematic runs at tt unless a corner is named.

1.1 Rings
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A stage of the plain two-stage ring was re-armed one reset delay after its reset began, so the timing node was never fully reset.
     - In the chained ring a reset lasts only as long as the edge takes to travel round the loop.
     - The stages are joined through a set-reset latch (NOR in ring P, NAND in ring N), so each stage is held in reset for the whole of the other stage's ramp.
   * - The latch hung at about 0.78 V.
     - A stage cleared its own raw node before the latch had flipped.
     - A raw node is cleared only while its own stage is in reset and the other stage is timing.
   * - Ring N deadlocked at power-up.
     - Raw nodes start at 0 V, which reads as both stages fired.
     - An extra clearing term on stage 1 breaks that state.
   * - The ratio moved by 6.6%/V with supply.
     - Charge injected into the timing node by a long (L = 10 µm) reset device.
     - A minimum-size reset device next to the timing node, in series with a long one that blocks leakage.
   * - T_N moved by about 1%/V with supply.
     - The latch threshold, proportional to VDD, fired ahead of regeneration.
     - Fire detectors whose threshold is tied to the trip device's rail.
   * - R(T) bowed by 8 to 33 K about its chord.
     - 4 µm × 5 µm trip devices with 7 to 30 fF of gate-drain capacitance in weak inversion couple the ramp onto the floating raw node, and a short regeneration PMOS added to it.
     - Trip devices of 1 µm × 20 µm and an L = 1 µm regeneration PMOS.
   * - Ring periods were 0.2% off with outliers, and a latch once hung in simulation.
     - Trapezoidal integration at reltol 1e-3 or 1e-4 rings on the fast regeneration edges that end each slow ramp.
     - Gear integration. The ring benches use a tighter tolerance and a step cap, see section 2.
   * - With the extracted rings, ring P's period moved by +1.1%/V of supply and ring N's by +1.7%/V at ss and 0 C.
     - Each fire detector's weak load (L = 10) had its gate on the raw node, so its drive and the detector's threshold followed VDD. On P1 the threshold moved from 0.55 V at 1.62 V to 0.61 V at 1.8 V.
     - The load (L = 4) has its gate on the timing node T and follows the trip device, a preset device MDR holds the detector output while the stage is reset, and the fire inverter is skewed (0.84/0.35 against 0.42/4) so that it switches a fixed step from its rail. The rings then move by −0.05 to +0.27%/V at tt, slow and fast (ring block benches).
   * - Stronger detector loads (L = 1.5) with 0.42/0.3 restore devices in ring N held each ring within ±0.08%/V at every corner, but the sensor's nonlinearity at slow rose to 3.92 C and its supply figure read −6.6 C/V.
     - Not traced. At constant current the blocks bowed by only 0.67 C, so the sensor's bow comes from the rings together with the mirror's output.
     - Not kept.

1.2 Bias and mirror
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A start-up kick gated by PBIAS never fired.
     - The gates of 84 PMOS units tie PBIAS to VDD through the supply ramp.
     - START and KICK are held at 0 V by MIM capacitors and released by a PMOS-copy against NMOS-copy comparison.
   * - The bias took about 1 ms to settle.
     - The reference branch was fed from PBIAS, whose 60 pF sat inside the loop.
     - The branch is fed from an NBIAS copy through a small PMOS pair (199 to 363 µs).
   * - Series-stacked trim weights were 1.2 to 1.55 times too large (step 0.266%).
     - Two 4.8/20 units in series pass 0.60 of one unit in this kit, not 0.50.
     - Weights 8 to 1 split one unit's current with 16 equal splitter devices.
   * - Trim codes were not monotonic.
     - Splitters gated at PCAS sat below LP's output, so current flowed backwards.
     - Splitter gates on PBIAS.
   * - DC sweeps stalled or gave wrong points at slow and fast.
     - Idle turnaround nodes floated, and dumped weights carried only picoamperes.
     - Rail clamps, a driven DUMP node, itl1 and itl2 of 5000 and a 100 TΩ shunt.
   * - The swap row missed at slow. A/B was 0.236% off x² in the CI run of the first circuit, against ±0.1%.
     - A ring's current switches run as a follower, so ISRC_N sits near 1.05 V and ISINK_P near 1.07 V, not where the DC benches held them (0.25 V and VDD − 0.5 V). The final PMOS cascode then runs in triode, and in the swapped state the PMOS turnaround's output saw 0.56 V of drain voltage against 0.95 V on its diode at slow, which cost about 0.3% of IREFN. The NMOS units move by about 12%/V with drain voltage in weak inversion, so the 3 mV between FINAL_P and the NMOS diode cost a further 0.03%, and LN's output moved 0.4 V between states behind a cascode of gain 175.
     - Each turnaround has a cascode pair of its own (MPCI and MPCC on PCT, MNCI and MNCC on NCT) that holds its diode drain and its output drain at one voltage near the rail. MCN holds LN's output at FINAL_P in both states. The DC benches feed the outputs through copies of the rings' switches (``benches/ring_ports.spice``). The swap bench then read −0.023% at slow (``signoff sim signoff/livetherm.toml swap --corner slow``, schematic, before the bias cascodes below).
   * - The sensor bench's window ratio read about 9.5% under R at tt (1.550 at 35 C, against 1.712 from the linearity bench), although CODE matched the edge times.
     - The idle turnarounds were parked at the rails. When SWAP rose, the PMOS turnaround's gate, with about 4 pF of gate capacitance, slewed from VDD to 0.91 V on IREFN alone, so ring N had no current for about 190 µs and lost about 2.7 periods in every conversion. Ring P lost about 12 µs to the NMOS gate in the same way.
     - Keep-alive copies of the leg currents (MKN, 9 LN units, and MKP, 9 LP units, each cascoded and steered to a rail while swapped) hold the idle turnarounds' gates at their operating point. The idle outputs run into copies of the final paths (MFND with a copy of the ring_n switches, MFPD), so no node slews when SWAP rises. The parking clamps MNCO and MPCO are gone.
   * - With plain keep-alive switches, both rings ran up to 4% slow for about 300 µs after SWAP rose.
     - Opening a keep-alive switch let its units' drains fall to the rail, and their gate-drain capacitance kicked NBIAS and PBIAS, which carry about 60 pF each and recover with a time constant near 100 µs.
     - The keep-alive units carry cascodes (MKNC, MKPC) and their current is steered to a rail (MKND, MKPD) rather than switched off.
   * - The generator's current rose by 27 to 34%/V of supply at every corner.
     - MCOPY's drain sits one PMOS Vsg below VDD and follows it (26.5%/V at tt), MREF's source-drain voltage follows VDD (2.9%/V), and so does the top of the MREG stack (1.5%/V). Found by holding each drain with an ideal source in a separate deck.
     - Cascodes MCOPYC (0.5/20 on REG), MREFC (10/1 on COPY) and MREGC (5/4 on REG), and MRD from 1.25/20 to 1.13/20 to bring Iref back to 20 nA. The generator alone then moved by 0.26 to 0.36%/V at tt, ss and ff, at 35 C and at the corner temperature, and the tightest cascode keeps about 0.13 V at ss, 0 C and 1.62 V. Start-up takes 40 to 80 µs longer, from more gate capacitance on COPY and REG.
   * - A cascode on MCOPY alone still left 4.4 to 5.5%/V.
     - MREF and the MREG stack still followed VDD.
     - MREFC and MREGC as above.
   * - A wider MCOPY cascode (2/20 to 8/20) had not settled after 1.5 ms at ss and 0 C.
     - Its lower Vgs raised its source and took COPY's headroom.
     - MCOPYC stays at 0.5/20.
   * - After the re-arm path was added, the start-up and brown-out runs at slow stopped with "timestep too small" at their first point.
     - MARD was drawn 0.42/20, and the kit's ss model bin at that size has a negative Pclm, which ngspice rejects.
     - MARD is 0.5/20, the unit of the MREG stack. Start-up at slow then read 465 µs for the bias and 309 µs for the rings, and the brown-out 674 µs (`signoff sim signoff/livetherm.toml startup --corner slow`, `brownout --corner slow`, extracted rings and mirror).

1.3 Controller
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first transistor-level run of the controller took gigabytes and hours.
     - With no maximum step given, ngspice took the print step (20 ns) as the step cap over milliseconds.
     - A 1 µs print step with a 5 µs step cap, and saved nodes limited to those a bench reads.
   * - Flip-flops of the transistor netlist missed captures (code 15 or 33 where 34 was right).
     - The kit cell netlists carry no parasitics, so at the default charge tolerance (1e-14 C) ngspice stepped across clock edges.
     - chgtol = 1e-16 in every bench that simulates the controller netlist, with sharp clock edges.
   * - Synthesis inserted 11 buffers between constant outputs and tie cells.
     - hilomap left assigns between ports and tie nets, and insbuf turned them into buffers.
     - opt_clean after hilomap, so each constant bit has its own conb_1.
   * - The RTL stayed unknown in the reset test, and d_cosim runs never left reset.
     - An asynchronous reset held low from time zero gives no falling edge to the always_ff block, both in Icarus and behind the d_cosim bridge.
     - The testbench drives rst_n from x to 0. The d_cosim wrapper holds reset for the first nanosecond.
   * - The gate-level reset check raced the flip-flops.
     - It sampled at 1 ns, the kit models' unit delay.
     - The check runs 10 ns after reset.
   * - The d_cosim controller printed "time reversal" errors in the Icarus shim, which void a run.
     - ngspice rejects and shortens a step after the digital side has moved on. It happened with trapezoidal integration at 0 and 35 C.
     - Gear integration in the sensor bench.
   * - The search could not start the next trial code on the edge that closes a B window.
     - The B count passes the ring N synchroniser about two ring N periods after its window has closed.
     - Each B window is followed by a turnaround of two ring P periods in the swapped state, whose count is dropped. The next trial code starts with its A window.

1.4 Benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first linearity run at tt gave ratios scattered by 8% and a nonlinearity of 31 C.
     - Trapezoidal integration at reltol 1e-4 let ring P fire early now and then, so single periods came out 10 to 50% short.
     - Gear integration at reltol 1e-5 with a 0.1 µs step cap at every ring bench, periods taken after 0.6 ms, when the bias has settled.
   * - ngspice's default gmin (1e-12 S) added about 9 pA of false leakage to each timing node.
     - gmin is placed across every junction.
     - gmin = 1e-15 in every ring bench.
   * - The swap bench read x = 36.7 from its DC copy of the bias and mirror at tt.
     - The operating point settled on the generator's zero-current state, which a DC solution allows.
     - The copy's currents are read at the end of the first transient, after its start-up has run.
   * - The mirror bench's DC sweeps needed gmin stepping at every trim code once the turnarounds had cascodes (swapped state) and again once the idle turnarounds were kept biased (normal state). One sample at tt had not finished after 11 minutes.
     - Each turnaround's diode node lies between two cascodes, and the trim decoder's steps restart Newton at every code.
     - The bench steps the codes in one transient, each held for 50 µs after a 1500 µs start-up and read at the end of its step, with the outputs fed through copies of the rings' switches. Holding each step for 100 µs instead moved the figures by at most 0.006% at tt. The bench covers the normal state, which every mirror row reads, and the swapped state is judged by the swap row in the rings.
   * - The first transistor-level sensor run (trapezoidal, chgtol 1e-16) gave CODE = 2 after 24 minutes.
     - The controller netlist missed flip-flop captures on the buffered ring clocks.
     - The sensor bench takes the controller through d_cosim. The power bench keeps the netlist with gear integration, and times out (section 3).
   * - The start-up bench printed 1 to 6 false edges at tt and fast, and the brown-out bench 3 at fast, on clocks without a runt or a split period.
     - The edge count held each period against half the median period of the whole run. At fast the kick drives the bias about fifteen times above its final current, so the first periods after start-up are a tenth of the settled one.
     - A period counts as split only where it is under half the median of the five periods around it and, joined to a neighbour, makes that local period again. Start-up then reads 0 at tt, slow and fast, and the brown-out 0 at every corner.
   * - The sensor bench read a drift of 0.075% at slow and 0 C, against 0.05%, although ring P's periods in the window agreed to 0.02%.
     - The second quarter of the normal half ended on the ring P edge where SWAP rises, and the ring N edge interpolated there already carried the steering step.
     - The second quarter closes one ring P period earlier (``measure.normal_half_drift_pct``). The same run then reads 0.001%, 0.012% and 0.010% at 0, 35 and 70 C.
   * - The linearity bench stopped at tt with fewer than two ring P periods between 0.9 and 1.3 ms at 0 C, once the re-arm path had moved the start-up by a few microseconds.
     - At 0 C a ring P period is about 132 µs, so a 0.4 ms window holds three edges only for some start phases.
     - Each temperature runs to 1.45 ms, so the window holds four periods. One run at tt takes about 12 minutes of CPU.
   * - The swap row read 0.146% at tt with the extracted rings and mirror, against ±0.1%.
     - The normal state was read from 0.8 ms, when both rings still slowed by about 0.2% over the window, and their ratio by about 0.04%.
     - SWAP rises at 1.6 ms and CHOP at 2.2 ms, and the normal state is read from 1.1 ms. The same command (`signoff sim signoff/livetherm.toml swap --corner tt`) then read 0.068%, with the rings' drift across each window under 0.03%.
   * - At fast the sensor bench read a ratio of 1.8386 at 0 C against 1.7728 in a later run, a drift of 15.9% at 35 C and two false ring N edges at 0 C.
     - At reltol 1e-4 a ring that neared its trip while the other ring fired was resolved late or early, so the two rings fired together. Ring P lost up to 30% of a period at such a coincidence.
     - reltol 1e-5 in the sensor and steering benches, as in the ring benches. The same command (`signoff sim signoff/livetherm.toml sensor --corner fast`) then read drifts under 0.007% and no false edge, and a run takes about 8.5 minutes of CPU instead of 4.5.
   * - Once the search was in place, the sensor and power figures read a search window, not the conversion.
     - The search toggles SWAP before the first conversion, and the figures took the first SWAP fall as the window's end.
     - The window is the one that closes on the last SWAP fall before DONE first rises.
   * - The sensor bench then read a drift of 0.31 to 1.03% at tt (`signoff sim signoff/livetherm.toml sensor --corner tt`).
     - The first conversion opens on the step back from the search's swapped turnaround, as every later one opens on the step back from the chopped quarter, and ring N's first period of the window is 9% long. The drift figure held the quarter that holds this step against the next.
     - The drift read leaves out the first ring P period of the window, which the steering rows judge. The same runs then read 0.016, 0.006 and 0.006% at 0, 35 and 70 C.
   * - The model's DC operating point of bias and mirror failed at 0 C, and at gmin 1e-12 it converged with IREFP/IREFN 0.07% off.
     - At gmin 1e-15 both gmin and source stepping fail and land near the zero-current state.
     - The mirror block run is a transient with a 2 ms start-up at each temperature.
   * - The model read the normal state 0.12% off 100 µs after a swapped state.
     - The generator recovers slowly from a steering change (150 to 300 µs to 0.05%).
     - The normal state is read last, 500 µs after the change.
   * - The model's ring runs gave periods off by 0.05 to 0.3% at reltol 1e-4 or trtol 50.
     - Ring periods need the tolerances of section 2.
     - The ring decks of the model keep reltol 1e-5 and a 0.1 µs step cap. The mirror decks run at reltol 1e-3 with trtol 50 and a 5 µs cap, within 1.2e-5 of the tighter settings at tt, slow and fast, in a third of the time.
   * - `.noise` of the mirror would not run.
     - The input source had no AC value, and the operating point failed at gmin 1e-15.
     - ac 1 on the input, default gmin with itl1 5000, and the mirror fed from its reference diodes on ideal currents.
   * - The model's ring P period was 0.3% long against the core at every corner (model agreement missed).
     - The ring runs feed each ring from a bench copy of the final cascode, and took its mean current. On the mirror, the port's swing moves the final cascode's shared source and gate nodes, whose charge returns at each stage start (section 3.6).
     - Steady current (time-weighted median) in the ring laws, and a path factor per ring and temperature from a run of the ring on the mirror.
   * - The first path run read a different mirror from the mirror run's under mismatch (0.3% apart at seed 7).
     - ngspice draws each device's mismatch in netlist order, and the mirror run has the generator before the mirror.
     - An unpowered generator stands first in the path run too.
   * - With both rings on the mirror in one path run, the model's inaccuracy figures spread (σ up to 0.84 C at fast).
     - Each ring's single periods scattered by 1e-4 to 4e-4 as the other ring's edges fell at different points of its ramp, and the path factor read two periods at each temperature.
     - One path run a ring, the other output into a copy of its ring's switches.
   * - The first one-temperature path deck stopped every path run with "Undefined parameter [crdlm5]".
     - The deck chose its ring with ``.if``, and ngspice evaluates parameters in order once a deck holds an ``.if``, while the kit header uses capacitor parameters before it defines them (as in section 3.3, attempt 3).
     - The model comments out the other ring's lines through two tokens, P and N, that are empty or ``*``.
   * - The model's first run with named path decks wrote its noise and mirror decks under the names of their tokens (CURRENT, SUPPLY_B) and then failed to find the ring runs' logs.
     - In ``blocks.render`` the loop over the tokens reused the name of the argument that names the deck.
     - The loop takes its own name, and a test renders the path deck for each ring and checks that the other ring's lines are commented out.
   * - With each sample's path factors taken from the die without mismatch (section 3.6), samples 14 and 19 at fast read +6.4 and +7.3 C where the other 18 read +0.7 to +2.2 C.
     - The ring run's reader took the first whole period after the current step, and in those samples ring N's first rise after the step fell inside the 5 µs current ramp, so the high-current period at 0 C read 0.4% long (66.954 against 66.696 µs at sample 19). Each sample's own path factors had scaled the law back at code 16 and hidden the error there, but not at other codes or states.
     - The high-current period starts after the ramp has ended, and a test plants a period that starts inside the ramp. With the fix the two samples read +2.43 and +1.85 C.
   * - The supply row read −3.87 and −5.03 C/V at tt and fast in the CI run on 7c6b195, against ±2 C/V.
     - The bench stepped the supply within one run and read each level from 300 µs after its 200 µs ramp. A step kicks the generator through its gate capacitance, and T_P was still settling: in that deck re-run at tt (−3.84 C/V), T_P rose from 102.61 to 103.04 µs across the 1.98 V read window.
     - Each supply starts the core on its own and runs 3.2 ms. The figure comes from the last 0.75 ms of each run, and the project row supply_settling holds its change from the 0.75 ms before within ±0.25 C/V. The clean-clone CI run on e98e517 then read −1.28, −1.98 and −0.65 C/V at tt, slow and fast (section 3.1).
   * - In that run the supply_settling row read +0.252 C/V at fast, against ±0.25 C/V.
     - The figure of one 0.75 ms window scatters by 0.05 to 0.13 C/V (1σ) from window to window, and the change between two windows by more, while the run shows no settling trend. A tighter tolerance did not reduce it (section 3.7).
     - None yet. The row stays listed in ``signoff/pending`` with its figure.
   * - The CI run of the release with the path-factor table (commits 8e44e98 to 450007c) did not finish within the 120 minutes that a CI run may take.
     - On this machine eight ngspice runs side by side each take about twice their time alone (the sensor deck at tt and 35 C: 1250 s against 669 s), so the estimate of 100 to 110 minutes, made from runs timed alone or two or three side by side, was short. The sensor runs' full search made each run about 44% longer than its conversion needs.
     - The sensor bench reads the first conversion after one search pair, the steering bench runs at LENGTH 4, the core decks solve with KLU, and the power netlist run takes steps of up to 10 µs between clock edges at reltol 1e-3 (section 6).

1.5 Layout
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - In the first mirror placement the WEIGHT nets ran across the array to the trim switches.
     - The LSB weight carries about 46 pA, so a long net charges slowly after a trim bit changes and the mirror bench reads a step before it has settled.
     - The trim switches sit right under the splitter rows, and each WEIGHT net is a short stub.
   * - The mirror's own bench read a leg change of 0.037% between the steering states on the extracted netlist, against ±0.05%.
     - ngspice's default gmin (1e-12 S) across every junction, which the extracted netlist's many small nodes multiply, and not the layout.
     - gmin = 1e-15 in the mirror block bench, as in the ring benches.
   * - The extracted rings run slower than their schematics: T_P by 8.6% and T_N by 9.8% at tt, so R falls by about 1.1%.
     - Drawn capacitance on the timing nodes and the latch, which the schematic does not carry.
     - None needed for the rows, because the nominal line is taken from the extracted linearity run. The 330 µs period row of ring P holds at every corner.
   * - With the extracted rings the supply row reads +10 C/V at tt, against +1.5 C/V with the schematic rings.
     - Ring N's period rises by about 1%/V of supply while ring P's stays flat. The drawn timing nodes couple to nets that swing from rail to rail, and that charge grows with VDD.
     - The fire detector's load takes its gate from the timing node (section 1.1), which brought the row within its limit (section 3.1).

2 Simulation settings
=====================

The settings that the benches share are given in the following table, with the reason for each. Every bench runs ngspice with one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Integration
     - Tolerances
     - Reason
   * - linearity, supply, swap, startup, brownout, ring blocks
     - gear
     - reltol 1e-5, abstol 1e-15 A, gmin 1e-15, no step cap
     - Period ratios to about 1e-5. With abstol under the currents that charge the raw nodes no step cap is needed, and a 0.1 µs cap doubled the CPU time.
   * - sensor, steering, power (core run)
     - gear
     - reltol 1e-5, abstol 1e-15 A
     - At reltol 1e-4 a ring's regeneration is resolved late now and then, and it fires together with the next edge of the other ring (section 1.4).
   * - power (controller run)
     - gear
     - reltol 1e-4, abstol 1e-15 A, gmin 1e-15, KLU, bypass
     - The controller netlist alone on ideal clocks, where no ring edge cuts the step (section 3.3).
   * - mirror, mirror block
     - gear
     - reltol 1e-5, abstol 1e-15 A, gmin 1e-15
     - Currents of 20 nA to about 1e-5, so that a trim step of 0.23% is resolved to a few percent.

At reltol 1e-5 the core's R is not converged to 1e-5 at every corner. The supply deck at 35 C, each supply run on its own at reltol 3e-6, read R lower by 0.01% at tt, higher by 0.25% at slow and lower by 0.24% at fast than the clean-clone CI run on e98e517 at 1e-5, and its supply figure moved by up to 0.5 C/V (section 3.7). A trim at 35 C removes a constant offset of R, but how the shift varies with temperature, and so what it does to the nonlinearity, slope and inaccuracy figures, has not been run.

3 Rows still missed
===================

Each attempt at a row that is still missed is recorded here with its best figure.

3.1 Supply sensitivity (met)
----------------------------

The row allows ±2 C/V at 35 C over 1.62 to 1.98 V. Attempt 1 (this first circuit, `signoff sim signoff/livetherm.toml supply --corner tt`, schematic) gave R = 1.71399, 1.71180 and 1.70895 at 1.62, 1.8 and 1.98 V, about −10 C/V through the nominal line. The rings alone, fed by ideal equal currents, move by less than 0.07%/V at every corner, so the rings are not the cause. T_P falls from 101.7 to 92.7 µs over the supply range, so the reference current rises by about 25%/V, and the ratio moves by −0.022% for each 1% of current. The next attempt must bring the generator's supply sensitivity under about 5%/V, for example with a cascoded regulation loop, or make the ratio independent of the current level.

The CI run of this circuit gave 9.9, 7.3 and 13.0 C/V at tt, slow and fast (schematic, `signoff run signoff/livetherm.toml`).

Attempt 2 cascoded the generator's three drains that followed VDD (section 1.2), which brought its current from 27 to 34%/V down to 0.26 to 0.36%/V. With the mirror of this release, `signoff sim signoff/livetherm.toml supply --corner tt`, `--corner slow` and `--corner fast` (schematic) gave +0.64, +0.06 and +3.53 C/V. The row is met at tt and slow and still missed at fast, where R falls from 1.7502 to 1.7489 between 1.8 and 1.98 V while it moves by only 0.03% between 1.62 and 1.8 V. The cause at fast is not found yet. The next attempt must split that step between ring P, ring N and the mirror legs at ff, 70 C and 1.98 V.

Attempt 3 drew the rings and the mirror and split the step. With the extracted rings and mirror, `signoff sim signoff/livetherm.toml supply` gave +9.96, +6.24 and +12.78 C/V at tt, slow and fast, and the CI run of this release +13.54, +7.58 and +18.21 C/V after the start-up changes, against +1.47 and +2.50 C/V at tt and fast with the schematic rings. Ring N's period rises by about 1%/V of supply while ring P's stays flat, so the cause lies in the drawn rings. The ring block benches (section 5) show a delay of 5.5 to 8 µs in each period that does not scale with the current, which points at the fire detector and fire inverter, whose speed depends on VDD. The row stays open with these figures.

Attempt 4 moved each fire detector's load gate from the raw node to the timing node (section 1.1). The CI run on 7c6b195 then read −3.87, −1.22 and −5.03 C/V at tt, slow and fast, but that bench stepped the supply within one run and read each level 300 µs after its step, before the generator had settled (section 1.4). A variant that held each ring within ±0.08%/V on its own block bench read −6.6 C/V in that stepped bench, where T_N moved by −0.44%/V against +0.006%/V on the bench's ideal current source; it was not kept, and it was not run again on the settled bench.

The bench now starts the core at each supply on its own and reads the last 0.75 ms of a 3.2 ms run. With the circuit of attempt 4 unchanged, the clean-clone CI run on e98e517 (extracted rings and mirror) read R = 1.72862, 1.72878 and 1.72920 at 1.62, 1.8 and 1.98 V at tt, −1.28 C/V through the nominal line; −1.98 C/V at slow (R = 1.69032, 1.69076 and 1.69122); and −0.65 C/V at fast (R = 1.76745, 1.76718 and 1.76774). The row is met at every corner, at slow by 0.02 C/V, which is less than the scatter of one window's figure (about 0.1 C/V, section 3.7): over the windows of that run from 0.95 ms on, the slow figure reads −1.84 to −1.98 C/V.

3.2 Nonlinearity at the slow corner (met)
-----------------------------------------

In the first circuit the linearity bench ran at reltol 3e-5 with a 0.2 µs step cap, and single ring periods glitched: the CI run printed 0.85 C at tt and 145 C at slow. Attempt 2 settled each temperature once at reltol 1e-5 with abstol 1e-15 and no step cap, and read the periods from 0.9 ms. With the extracted rings and mirror and each temperature run to 1.45 ms, `signoff sim signoff/livetherm.toml linearity` then gave 0.44 C at tt and 0.39 C at fast, but 1.76 C at slow (ss, 1.62 V). At ss and 1.8 V the same bench gave 0.52 C (section 4). R at 1.62 V sits 0.16% above its 1.8 V value at 0 C and 0.55% above it at 70 C, so the bow at slow is the supply dependence of section 3.1, which grows with temperature. Attempt 3 (the fire detector of section 1.1) brought it to 1.10 C at slow, and the CI run read 0.58, 1.10 and 0.44 C at tt, slow and fast. The change also lowered the relative sensitivity at tt from −0.084 to −0.073%/K.

3.3 Power (met)
---------------

The power row needs the controller as its synthesised netlist of 2348 transistors. In the first circuit one LENGTH 4 conversion needed more than 30 minutes of CPU with gear integration, and with trapezoidal integration the controller miscounted. The controller alone drew 9.9 nA (17.9 nW) over a conversion at tt with ideal clocks, in a separate run of its netlist with 50 ps clock edges, against a budget of about 40 nA.

Attempt 2 (this release) made the bench settle the core before reset rises at 0.7 ms, read power over the count window only, and check CODE against the ring N edge times and the clocks for false edges, with gear at reltol 1e-5, abstol 1e-15, KLU and bypass. `make power` (``signoff sim benches/power.toml power --corner tt``, extracted rings and mirror) then took 35 minutes of CPU and printed CODE = 6 against 27.35 from the edge times, 0.341 µW in all (core 0.328 µW, controller 0.013 µW) and no false edge. The window closes where the controller lowers SWAP, and its wrong count misplaced the window to include 238 µs of reset, so the power figure is not valid. The netlist is not at fault. Run alone with ideal 0.3 ns clocks at 111.8 and 65.7 µs, it gives CODE = 27 against 27.23. Every net has one driver, and the ring clocks switch in under 0.6 ns in the whole run. In the whole run, flip-flops changed state with their clocks at rest wherever a ring event cut the time step from about 1 µs to picoseconds, at reltol 1e-4 and 1e-5, with bypass on or off, and with KLU or Sparse. Each time point of the whole run costs about 15 times the core's, because the controller adds 12,488 equations to the core's 1257. Looser tolerances shift the ring periods (trtol 20 gave ring P periods of 87 to 91 µs against 111.8 µs), and an initial condition on the bias nodes did not shorten the 0.8 ms that the rings take to settle. The bench stays out of sign-off, and the row stays open.

Attempt 3 splits the run in two circuits inside one ngspice process. The first is the sensor bench's core with the controller's RTL through d_cosim, which gives the core's supply power over the count window and the two ring periods there. The second is the controller netlist alone on its own supply, driven by 0.3 ns pulse clocks at those periods over one LENGTH 4 conversion, at reltol 1e-4 with KLU and bypass, which gives its power and its CODE against the count its clock periods imply. ngspice evaluates parameters in order once a deck holds an ``.if``, and the kit header uses capacitor parameters before it defines them, so the second circuit is written from the run deck by ``sed`` and loaded with ``source``. Values pasted from vectors into commands keep six significant digits, so each edge search ends a quarter period after the SWAP edge it looks for. `signoff sim signoff/livetherm.toml power --corner tt` then read 0.328 µW (core 0.316 µW, controller 0.012 µW), CODE 28 against 27.94 (0.065 LSB) and no false edge, in 8.6 minutes of CPU.

With the start-up search in the controller (572 cells against 184 before), the controller netlist must step through the wait and the search, 40 ring P periods at LENGTH 4, before its conversion. In a clean-clone CI run that was then stopped, the netlist part with both clocks at the ring periods had run 20 minutes without finishing. Probe runs of the netlist alone from that deck, at reltol 1e-4, at reltol 1e-3 and with 3 ns clock edges, each took over 12 CPU minutes for the first 1.2 ms. Clocks eight times faster through the search did not help either (the netlist part of a working run had not finished after 32 minutes), because the netlist's cost goes with its clock edges rather than with simulated time. Ring N's clock is therefore held low through the wait and the search, which ring P's edges alone step through, and starts in the search's last turnaround. The controller then reaches its conversion with TRIM at 31, which bears only on its own output loads. The bench's limit was raised from 40 to 75 minutes. In the clean-clone CI run on commit 63e28d0 the bench then finished in 31 minutes (core 6, netlist 25) and read 0.335 µW (core 0.317 µW, controller 0.017 µW), but the netlist's CODE was 36 against 27.93 from its clocks' edge times, so the power_count row is missed. The same clocks on the RTL in Icarus give CODE 28. The window itself is placed right (SWAP falls after ring P edges 39 and 55, DONE rises after edge 57), and why the netlist counts eight more has not been traced. CODE changed once, from 0 to 36, at 6070 µs, a ring N period after the window closed, while ring N had made only 32 edges since its clock started, so the ring N counter did not start from the reset value that the window's opening boundary should give it. Attempt 2 of section 3.3 saw resting flip-flops of this netlist change state where a ring edge cut the time step, and the ring N domain now rests for 4 ms, so the next attempt must first check the counter's bits through the search. The row stays open with this attempt.

Attempt 2 re-ran the netlist part of that CI run's deck alone, with the counter's bits saved and the bench's settings (reltol 1e-4, gear, KLU, bypass). Ring N's counter stepped by one at every ring N edge except one, at 5283 µs, where it went from 15 to 24: bit 3 kept its 1. At that edge ngspice took a single step of 640 ps from before the clock's 0.3 ns ramp to after it, so no time point fell inside the ramp. 11 of the run's 69 ring N edges and 5 of its 115 ring P edges were crossed in one step in that way, and the miscount came at one of them. With bypass off the run stepped over the same edges and miscounted at the same one. The netlist driven by ring N's clock alone counted all 41 of its edges at the bench's settings, with 3 of them stepped over, and again with 50 ps edges. The gate netlist on the same clocks in Icarus counts 28, and the count flip-flops take CLK_N straight from the pin, with no clock gate between; the flow's timing of the routed netlist at slow and fast gives a worst hold slack of 0.206 ns. A first reading laid the miss to those stepped-over edges, but a further run rules that out. With each clock driven through 2 kΩ and 20 fF, every one of the 69 ring N and 115 ring P edges was resolved, and the counter still went from 15 to 24 at the same edge, and from 25 to 27 at another. With 10 kΩ, SWAP and the phase flip-flop never changed in 7.2 ms. The counter's failure therefore lies in the transistor netlist as simulated with both clock domains running. It could be a race in the circuit or a fault of its conversion to SPICE; which one has not been found. The row stays open with this attempt. The next attempt must save the count flip-flops' D inputs and internal nodes around the 15 to 16 step in the 2 kΩ run.

Attempt 3 re-ran the deck of attempt 2 at the bench's settings (reltol 1e-4, gear, KLU, bypass) with both clocks' edges slowed from 0.3 to 3 ns (26 minutes of CPU), to see whether slower edges make ngspice resolve every clock edge. It did not: all 115 ring P edges had time points inside their ramp, but 8 of the 35 ring N rises were still crossed in a single step of 3.5 to 7.8 ns, and the counter again went from 15 to 24 at the rise at 5283.25 µs, which was crossed in one step of 4.6 ns. The other seven stepped-over rises counted right. Reading the bits of attempt 2's run at the bench's 0.3 ns edges the same way, each bit changed only within 5 ns of a ring N rise, so no flip-flop changed state at rest in that run, and the miss came at a rise crossed in one 650 ps step. The saved data of the 2 kΩ run of attempt 2, in which every edge was reported resolved, was not kept, so that reading could not be checked again here. A third run of the same deck drove both clocks from PWL sources with a corner at each end of every 0.3 ns edge (the bench's edges and periods), so that each edge's corners are breakpoints of the time step (34 minutes of CPU). Every one of the 69 ring N and 115 ring P edges then had time points inside its ramp, the rise at 5283.24 µs was taken in 30 ps steps, and the counter stepped by one at every ring N rise, from 1 to 28 through the conversion window; the held code bits at the end of the run read as 28 does, against 27.93 from the clocks. The miscount is therefore an artefact of ngspice crossing a pulse source's clock edge in one step, and not a race in the circuit. The bench now drives the netlist's clocks from PWL sources of that form (``benches/clock_pwl.py``), and runs the netlist in a second ngspice process beside the core, on clocks at the core's count-window periods as the deck states them (108.574 and 62.1957 µs, from the bench's core run on e1c0621); ``benches/power_figures.py`` fails the run if the core's periods move from them by more than 0.2%. `signoff sim signoff/livetherm.toml power --corner tt` then read CODE 28 against 27.93 (0.069 LSB, row met), 0.335 µW (core 0.317 µW, controller 0.018 µW), no false edge and a clock error of 0.0004%, in 39 minutes of wall time, the netlist's own run time, against about 46 minutes for the two circuits in series.

3.4 Swap
--------

The row holds A/B, the normal ratio over the swapped one, against x² from the mirror's DC currents within ±0.1%. Attempt 1 (turnaround cascodes) brought it from 0.236% to −0.023% at slow in the first circuit. Attempt 2 added the keep-alive paths, and the bench then read +0.243% at slow because the start-up settled more slowly, while its runs at tt and fast did not finish within the 30-minute bench limit. Attempt 3 (this release) settles once, steps SWAP and CHOP inside one run, and reads the normal state from 1.1 ms, with each window's drift under 0.04%. With the extracted rings and mirror the CI run then gave +0.068% at tt, +0.149% at slow and +0.145% at fast, and with the fire-detector change of section 1.1 +0.076%, +0.288% and +0.168%. Part of it is the reference. The rings' periods fall as I^−0.90 to I^−0.94 (section 5), not as 1/I, so A/B follows about x^1.83, which lies 0.03 to 0.04% closer to 1 than x². The rest, 0.13 to 0.25% at slow and fast, has not been traced. The row stays open at slow and fast.

3.5 Inaccuracy after the trim (model)
-------------------------------------

The error model (``python/livetherm/model.py``, run by ``benches/model_bench.py``) fits each ring's period law T = Q/I + t0 at 0, 35 and 70 C from block runs at two currents, takes the mirror's currents at every code and steering state from a block run of bias and mirror, runs the start-up search and the LENGTH 14 conversion through the controller's exact twin (``python/livetherm/controller.py``), and converts with the nominal line after the 35 C trim. Power-up runs at 0, 35 and 70 C at 1.62, 1.8 and 1.98 V, and readings every 10 C. Attempt 1 is this first model of the circuit as it stands. Working runs (`signoff sim signoff/livetherm.toml model --corner CORNER`, extracted rings and mirror, bias schematic) gave the figures in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - error_high_c
     - error_low_c
     - cal_error_pct
   * - tt, nominal sample
     - +0.45
     - −1.43
     - +0.047
   * - slow, nominal sample
     - +1.57
     - −2.35
     - −0.058
   * - fast, nominal sample
     - +0.62
     - −2.53
     - +0.046
   * - tt, 20 samples (3σ about the mean, cal_error worst)
     - +0.89
     - −2.36
     - −0.133
   * - slow, 3 samples
     - +2.74
     - −3.30
     - −0.133 to +0.088
   * - fast, 3 samples
     - +0.59
     - −2.73
     - −0.114 to −0.032
   * - sf and fs, nominal sample (``benches/crossings.toml``)
     - +1.00 and +0.05
     - −1.72 and −0.85
     - +0.049 and +0.047

At tt the budget lines of the nominal sample, at the simulated sensitivity of −0.0734%/K, are 0.71 C of curvature against the fixed line, 0.26 C of slope, 0.44 C of supply, 0.05 C of quantisation and 0.13 C of jitter (3σ, an estimate from .noise of the ring currents), 1.60 C in all. At fast the curvature (1.03 C), the supply (0.82 C, the ring periods move with VDD by about 2.3 C/V) and the slope (0.81 C) lead, and the low row is missed even with no mismatch. At slow the relative slope is −0.0782%/K against −0.0732%/K for the nominal line, which an offset trim leaves as 1.7 C at the range ends. The rows stay open at slow and fast. The next attempt must cut the supply dependence at fast (section 3.1), the curvature, and the slope spread between process corners.

One model run of attempt 1 took 33 to 57 s of CPU (ring P 13 to 15 s, ring N about 12 s, the mirror about 7 s, the noise run about 2.5 s); the path runs of section 3.6 add about 125 s at tt. `make sweep` (300 samples at tt, sf, fs, ss and ff at 1.8 V) was run on 5 samples at tt only (3σ +0.82 and −2.55 C, 277 s of CPU), because the 300-sample sweep takes about four CPU hours a corner.

Once each ring's law was scaled by its period on the mirror's output path (section 3.6), which brought the model within 0.03% of the core at every corner, the figures moved. `signoff sim signoff/livetherm.toml model --corner slow` and `--corner fast` (20 samples each) read +3.49 and −1.01 C at slow and +4.31 and −4.98 C at fast (3σ about the mean), with σ of 0.63 and 0.19 C at slow and 0.84 and 0.63 C at fast, against +2.43, −3.30, +1.88 and −3.74 C from the earlier model in the CI run. The mean moved up by about 1.5 C at slow, so the high row is now missed there and the low row met, and the spread at fast about doubled. The path runs carry the mirror's own mismatch in its output path and a second draw of each ring; which of the two widens the spread has not been separated. cal_error read −0.152 to +0.110% and −0.128 to +0.151%. tt was not run with this model outside the CI run. Both inaccuracy rows stay open with these figures, as attempt 1 of a design change is still to be made.

The clean-clone CI run on commit 7c6b195, with the path decks split by ring and temperature, read +0.87 and −2.24 C at tt, +3.49 and −1.01 C at slow and +4.30 and −5.00 C at fast (3σ about the mean over 20 samples), cal_error −0.152 to +0.151% over every sample and corner, and cal_error_nominal +0.047, −0.058 and +0.046% at tt, slow and fast. These agree with the working runs above within 0.02 C; the one count of LENGTH 14 quantisation that a path factor's 1e-6 change can flip moves a sample's figure by up to 0.03 C. The inaccuracy rows stay missed at slow and fast with attempt 1.

With the path factors of the die without mismatch (section 3.6) and the ring runs read after their current ramp (section 1.4), `signoff sim signoff/livetherm.toml model` at each corner (20 samples) read +0.83 and −2.02 C at tt, +1.98 and −0.58 C at slow and +3.01 and −4.05 C at fast (3σ about the mean), with σ of 0.11 and 0.20 C, 0.26 and 0.09 C and 0.52 and 0.40 C. The rows are now met at tt and slow and missed at fast, where the nominal sample alone reads +1.37 and −2.82 C. cal_error read −0.152 to +0.151% over the three corners, as before. These are the figures of the model, not of a sign-off run. The inaccuracy rows stay listed with attempt 1, since no design change has yet been made for them.

The planted fault ``tests/faults/mirror_lp_unit_missing.patch`` leaves one of the 27 units of LP's base device out of schematic and layout alike. IREFP then falls by about 3.7%, past the trim's upward range, the search ends at code 31, and the model at tt reads cal_error_pct −0.473% against +0.047% without it. The inaccuracy figures do not move, because the swap-averaged conversion cancels the leg ratio. The fault check runs the project's row cal_error_nominal, the same figure and limits on the die without mismatch at each corner, so it takes three model runs where the locked cal_error row would take 60; `signoff sim signoff/livetherm.toml model --corner tt --samples 0` read +0.047% on that row without the fault.

3.6 Model agreement
-------------------

The agreement bench (``benches/agreement_bench.py``) runs the extracted core at 0, 35 and 70 C, TRIM = 16 and the normal state, each temperature settled from 0 V to 1.45 ms and read from 0.9 ms, and compares T_P/T_N with the model's prediction from its own block runs. Attempt 1 (`signoff sim signoff/livetherm.toml agreement --corner tt`) read +0.32% against ±0.1% (core 1.7737, 1.7289 and 1.6857, model 1.7794, 1.7341 and 1.6901). Split by ring, the model's T_N agrees with the core's within 0.04% at every temperature, and its T_P is 0.30 to 0.32% long. The mirror block run delivers 17.6, 20.6 and 23.4 nA to ring P, so the mean current that ring P draws from the mirror in the core is about 0.3% above the DC current of the block run. Where the difference arises between the mirror's output path and ring P has not been traced. The next attempt must take ring P's period law on the mirror's own output path.

Attempt 2 traced it. A copy of the core at tt and 35 C with a zero-volt source in each mirror output (1.45 ms from 0 V, read from 0.9 ms) showed that ring P draws a steady 20.58 nA through each timing ramp, the mirror block run's DC current within 0.05%, with a spike of up to 250 nA at each stage start that lifts the mean to 20.69 nA. At the end of each ramp the port falls from 1.07 to 0.72 V, the final cascode MFP leaves saturation, and its source node FINAL_P and its gate node NCAS_FINAL, which also carries MCN and MFPD, move by 27 and 10 mV. The charge they return when the next stage starts is drawn from the new timing node. The bench copy of MFP in the ring block run has a gate node of its own and no other legs on its source, so its spikes are smaller (mean 0.13% over the steady current against 0.5%). Ring P alone on the extracted mirror, with NBIAS and PBIAS held at the core's voltages, ran at 103.19 µs against 103.11 µs in the core, where the law gave 103.42 µs. The model now reads each ring's current as its steady value over a period (a time-weighted median, which the mirror run's DC reading matches) and scales each ring's law by a path factor k = T_path/T_law(I), where T_path is the ring's period in a run of both rings on the mirror (a first path deck, since split into one a ring as below; gates at the mirror run's bias voltages) and I is the mirror run's current. ngspice draws mismatch in netlist order, so an unpowered generator stands before the mirror in that run, and the mirror then draws the mirror run's mismatch (at seed 7 the two runs' currents agreed within 1e-6, and without it they were 0.3% apart). With k taken at 35 C only, `signoff sim signoff/livetherm.toml agreement` read −0.050% at tt (model 1.7739, 1.7287 and 1.6848), +0.165% at slow (1.7357 against 1.7328 at 0 C) and +0.040% at fast. At slow the error moved from +0.006% at 35 C to +0.165% at 0 C, so the factor taken at 35 C does not hold over temperature there.

Attempt 3 runs the path deck at 0, 35 and 70 C, and k is quadratic through them like Q and t0. The model fitted by ``fit_blocks`` in a working folder, on the tt header and netlists of the agreement bench, then gave 1.77355, 1.72868 and 1.68534 against the core's 1.7737, 1.7289 and 1.6857 from the tt agreement run, within −0.021%, and `signoff sim signoff/livetherm.toml agreement --corner slow` and `--corner fast` read −0.016% (model 1.7327, 1.6904 and 1.6449 against the core's 1.7328, 1.6903 and 1.6452) and −0.030% (1.8107, 1.7676 and 1.7257 against 1.8112, 1.7678 and 1.7261). In that form both rings ran on the mirror together, and each ring's single periods scattered by 1e-4 to 4e-4 as the other ring's edges fell at different points of its ramp. Read over two periods, that scatter gave each sample's k a random error at each temperature of a few 1e-4, or about 0.3 C, and the model's inaccuracy figures spread accordingly (`signoff sim signoff/livetherm.toml model --corner fast`: σ of 0.84 and 0.64 C, 3σ +4.11 and −4.92 C). Each ring now runs alone on the mirror (``benches/model_path.sp``, first as one deck a ring), the other output into a copy of its ring's switches as in the mirror run, and ring P alone settles within 1e-5 a period. The same working-folder fit at tt then gave 1.77352, 1.72862 and 1.68534, within −0.021% of the core. The two path runs cost about 125 s of CPU a sample, so one model run takes about 160 s at tt against 38 s before, over the 60 s a sample that the model was given. The path deck now runs one ring at one temperature, so the six path runs of a sample go side by side, and it solves with KLU, which reads the same periods (within 1e-6 at tt) in about 20% less time than the default solver; KLU gave the ring runs nothing (13.1 against 13.4 s). `signoff sim signoff/livetherm.toml model --corner tt --samples 2 -j 2` took 132.8 and 130.8 s of CPU a sample against 174.5 and 185.0 s with the two three-temperature path decks, and every path factor agreed within 3e-6. This is still over the 60 s a sample.

Attempt 3 cost the sign-off most of its time, since the six path runs of every sample took about 80% of the model's CPU time. The path factor now comes from the die without mismatch, in a table per corner (``python/livetherm/path_factors.csv``, written by `make path-factors` from the path bench of each corner), and every sample of the corner takes it. The agreement bench still runs its own path decks, builds its prediction from the table, and prints the largest difference between the table and its own factors, which the project row path_table holds within 0.001%. A sample's path run also drew its ring's mismatch a second time, since ngspice draws mismatch in netlist order and the ring stands in another place than in the ring run. Over the 20 tt samples of the clean-clone CI run on e1c0621, the factor spread by 0.16% (ring P) and 0.17% (ring N), while each ring's own period at a fixed current spread by 0.35% and 0.42%. The mean factors at 35 C were 0.99774 and 1.00051, against 0.99776 and 1.00087 on the die without mismatch. With the table, each sample's ring keeps its own mismatch once, from its ring run, and its loading by the mirror's output path is that of the nominal die. In `signoff sim signoff/livetherm.toml model --corner fast -j 5` a sample then took 60 to 78 s of CPU (the model bench's own figure), against 117 to 156 s with the path runs in the CI run on 7c6b195 on a machine that ran ngspice about twice as fast.

3.7 Supply settling
-------------------

The project row supply_settling holds the change of the supply figure from the 0.75 ms window before the last to the last within ±0.25 C/V, an eighth of the supply row's limit. Attempt 1 is the bench of section 3.1. In the clean-clone CI run on e98e517 it read −0.019, −0.056 and +0.252 C/V at tt, slow and fast, so it is missed at fast. The figure read from the same run's 0.75 ms windows starting every 0.25 ms from 0.95 ms scatters with no trend: −1.20 to −1.42 C/V at tt, −1.84 to −1.98 C/V at slow and −0.49 to −0.90 C/V at fast. Each window's R scatters by about 3e-5, so the change between two windows reads that scatter and not settling. Read over longer windows from the same run (1.1 to 1.2 ms, split at 2.0, 2.1 or 2.2 ms), the change at fast still moved from −0.11 to +0.23 C/V with the split, so longer windows alone do not give the row the resolution it needs. A least-squares fit of each ring's period over all the edges of a window, in place of its end edges, left the scatter at 0.07, 0.05 and 0.10 C/V (1σ) at tt, slow and fast, against 0.08, 0.05 and 0.13 C/V.

Attempt 2 ran the same deck at reltol 3e-6 in place of 1e-5, each supply in a run of its own. The scatter did not fall: from 0.95 ms on the window figures read −0.97 to −1.15 C/V at tt, −1.35 to −1.48 C/V at slow and −0.77 to −1.11 C/V at fast (1σ 0.06, 0.04 and 0.10 C/V), and the post script read a change of +0.008, −0.050 and −0.146 C/V. The scatter is therefore not ngspice's tolerance. Each ring's periods move with where the other ring's edges fall on its ramp (section 1.4, the model's path runs), which may be its cause; that has not been checked. The tighter tolerance moved R itself, by −0.01% at tt, +0.25% at slow (1.69456, 1.69496 and 1.69523 at 1.62, 1.8 and 1.98 V) and −0.24% at fast (1.76326, 1.76305 and 1.76376), and the supply figure from −1.28, −1.98 and −0.65 C/V to −1.08, −1.47 and −1.11 C/V (section 2). The bench was not changed. The row stays listed in ``signoff/pending`` with these two attempts. The next attempt must either find and remove the source of the scatter or read the settling over a longer run, and must not choose windows by their result.

4 Corner crossings
==================

`make crossings` ran each block's shortest bench once, outside CI, with the rings as they stood before the fire-detector change of section 1.1, at the crossings of the specification's ranges that sign-off does not run (``benches/crossings.toml``, nominal sample, extracted rings and mirror, bias schematic). Every row held at every crossing, and no block stopped working.

The start-up and mirror benches gave the figures in the following table (``signoff sim benches/crossings.toml startup --corner CORNER`` and the same for ``mirror``, as `make crossings` runs them).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bias start (µs)
     - Rings start (µs)
     - Trim step (%)
     - Trim range low (%)
     - Trim range high (%)
     - Untrimmed (%)
   * - ss, 0 C, 1.62 V
     - 465
     - 309
     - 0.2288
     - −3.690
     - +3.422
     - −0.277
   * - ff, 70 C, 1.62 V
     - 363
     - 80
     - 0.2303
     - −3.696
     - +3.459
     - −0.197
   * - tt, MIM high
     - 370
     - 94
     - 0.2292
     - −3.692
     - +3.426
     - −0.172
   * - tt, MIM low
     - 372
     - 90
     - 0.2292
     - −3.692
     - +3.426
     - −0.172

The linearity bench ran at sf, fs, ss and ff, each at 1.8 V over 0 to 70 C (``signoff sim benches/crossings.toml linearity --corner sf``, and ``fs``, ``ss_nominal``, ``ff_nominal``), against tt from ``signoff sim signoff/livetherm.toml linearity --corner tt``. Its slope and bow are given in the following table, with the error that a 35 C trim leaves at 0 and 70 C when the host keeps the nominal line of those rings (R = 1.68947 − 0.0014188·(T − 35 C)). The offset trim moves the line and keeps its slope. A gain trim scales R to the nominal line at 35 C and keeps the relative slope.

.. list-table::
   :header-rows: 1

   * - Process
     - Slope (1/K)
     - S (%/K)
     - Bow (C)
     - End error, offset trim (C)
     - End error, gain trim (C)
   * - tt
     - −0.0014186
     - −0.0840
     - 0.44
     - 0.00
     - 0.00
   * - ss
     - −0.0014366
     - −0.0870
     - 0.52
     - ±0.44
     - ±1.28
   * - ff
     - −0.0014174
     - −0.0819
     - 0.20
     - ±0.03
     - ±0.87
   * - sf
     - −0.0014673
     - −0.0791
     - 0.39
     - ±1.20
     - ±2.01
   * - fs
     - −0.0013790
     - −0.0893
     - 0.48
     - ±0.98
     - ±2.21

The absolute slope moves by at most 3.4% across the process corners and the relative slope by up to 6.3%, so the 35 C trim is taken as an offset on the nominal line. The offset trim still leaves up to 1.2 C at the range ends at sf, which the error model must carry in its budget beside mismatch, supply and noise.

5 Ring current law
==================

The ring block benches step their reference from 20 to 25 nA and fit T = Q/I + t0 through the two settled periods (``signoff sim signoff/ring_p.toml ring_p_block --corner tt`` and the same for ring_n, extracted). These figures are the inputs of the error model.

.. list-table::
   :header-rows: 1

   * - Ring, corner
     - T at 20 nA (µs)
     - T at 25 nA (µs)
     - Q (fC)
     - t0 (µs)
     - d(ln T)/d(ln I)
   * - ring_p, tt
     - 111.54
     - 90.79
     - 2076
     - 7.76
     - −0.923
   * - ring_n, tt
     - 62.28
     - 50.89
     - 1139
     - 5.34
     - −0.905
   * - ring_p, slow
     - 133.07
     - 108.04
     - 2503
     - 7.94
     - −0.934
   * - ring_n, slow
     - 74.06
     - 60.36
     - 1370
     - 5.56
     - −0.917
   * - ring_p, fast
     - 89.22
     - 72.90
     - 1631
     - 7.65
     - −0.905
   * - ring_n, fast
     - 50.44
     - 41.42
     - 902
     - 5.35
     - −0.883

The fixed delay t0 is 7.0% of T_P and 8.6% of T_N at 20 nA and tt, so R falls by about 0.4% when both currents rise by 25%, or −0.016% for each 1% of current. These figures are from the rings with the fire-detector change of section 1.1, which left t0 as it was.

6 Bench times
=============

The first circuit's sign-off took about 425 CPU minutes, with three runs cut off at their 30-minute limit: mirror 101, linearity 78, swap 75, sensor 74, supply 59, planted faults 19, steering 10 and start-up 10 minutes, each summed over its corners. The clean-clone CI run of this release took the times given in the following table, read from the run folders as the time from each deck's copy to the last file it wrote. Each ngspice run has one thread and the runs shared 8 cores, so these times are close to CPU times. The whole `signoff run signoff/livetherm.toml` took 9528 s of CPU (159 minutes) and 1797 s of wall time, and the whole CI run 31 minutes 24 seconds. A later clean-clone run of the final release, with only documents, the nominal line and the CI script changed, took 10490 s of CPU and 1925 s of wall time for the sign-off and 33 minutes 36 seconds in all. The CPU time is within the target of 200 minutes. The wall time is over the 25 minutes that the target implies, because the linearity runs, the steering run and the planted fault that reruns the steering bench after the spec runs form a long chain.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - slow (s)
     - fast (s)
     - Runs
   * - mirror, one sample
     - 11 to 14
     - 10 to 11
     - 11 to 12
     - 30 a corner
   * - linearity
     - 655
     - 575
     - 757
     - 1
   * - power
     - 587
     -
     -
     - 1
   * - sensor, one temperature
     - 338 to 363
     - 298 to 319
     - 350 to 394
     - 3 a corner
   * - steering
     - 507
     -
     -
     - 1
   * - swap
     - 296
     - 230
     - 394
     - 1
   * - supply
     - 167
     - 150
     - 178
     - 1
   * - start-up
     - 91
     - 62
     - 125
     - 1
   * - brown-out
     - 48
     - 29
     - 75
     - 1
   * - leakage
     -
     -
     - 2
     - 1
   * - planted faults
     - 507 (steering), 7 (start-up)
     - 7
     - 7
     - 4

The linearity run at fast (about 13 minutes) and at tt (11 minutes) miss the target of 10 minutes a run. Their time comes from the reltol of 1e-5 that the ring periods need (section 2) and from the 1.45 ms that each of the eight temperatures spends settling from 0 V.

With the start-up search, the error model, the agreement, logic and flow benches and two more planted faults, the spec runs of the clean-clone CI run on commit 63e28d0 took about 17,050 s of CPU (284 minutes) and 3182 s of wall time. The whole `signoff run signoff/livetherm.toml` took 3955 s of wall time and 19,975 s of CPU (333 minutes, against 159 before), the four planted faults 773 s of wall time, and every planted fault was caught. The run ended in SIGNOFF FAIL on power_count, so the ring_p, ring_n and mirror configurations, which come after it, did not run. Each run's time, read from its folder as above, was: mirror 11 to 26 s a sample; model 32 to 43 s a sample (60 runs, 3532 s in all); linearity 679, 578 and 798 s at tt, slow and fast; sensor 652 to 686, 609 to 667 and 748 to 764 s a temperature; power 1858 s (core 366 s, controller netlist 1491 s); steering 634 s; swap 320, 271 and 472 s; agreement 293, 261 and 340 s; supply 158, 144 and 176 s; start-up 79, 58 and 123 s; brown-out 68, 34 and 89 s; flow 168 s; logic 8 s. The search makes each sensor run about twice as long, because the first conversion follows 40 ring P periods of wait and search at LENGTH 4. The sign-off is now well over the 200 CPU minutes and the 30-minute aim, and the power run alone takes 31 minutes of wall time. The planted mirror fault reruns the 60 model runs on top.

With the model's path runs (section 3.6), each model run takes about 160 s of CPU at tt instead of 38 s. In the clean-clone CI run on commit 445b7b5 the spec runs took 5396 s of wall time, against 3182 s on 63e28d0. The model rows' 60 runs account for most of the increase, and the planted mirror fault runs them again in the fault phase. The aims of a 30-minute CI and 200 CPU minutes for the whole sign-off are further from met.

The clean-clone CI run on 445b7b5 did not finish within the 120 minutes that a CI run may take: its spec runs took 5396 s, and the planted mirror fault, checked on the locked cal_error row, was rerunning the 60 model runs on two cores when it was cut off. Two changes followed. The path deck runs one ring at one temperature, so the six path runs of a sample go side by side, and solves with KLU (section 3.6); and the mirror fault is checked on the project's row cal_error_nominal, one model run a corner on the die without mismatch (section 3.5). In the clean-clone CI run on commit 7c6b195 (empty HOME) the spec runs then took 3418 s of wall time, the four planted faults 476 s (mirror fault 96 s, swap-and-chop fault 475 s, start-up fault 20 s, logic fault 9 s), the whole `signoff run signoff/livetherm.toml` 3894 s of wall time and 22,154 s of CPU (369 minutes), the ring_p, ring_n and mirror configurations under 30 s each, and the whole CI run 66 minutes 25 seconds, with 372 CPU minutes in this script's children. The model's 60 runs took 117 to 156 s of CPU each (the model bench's own figure) and 18 minutes of wall time at the head of the spec runs. Each other run's time, read from its folder as above, was: mirror 11 to 57 s a sample; linearity 625, 531 and 740 s at tt, slow and fast; sensor 584 to 603, 594 and 652 to 667 s a temperature at tt, slow and fast; power 1401 s (core 362 s, controller netlist 1037 s); steering 529 s; swap 255, 201 and 341 s; agreement 354, 319 and 390 s; supply 154, 143 and 169 s; start-up 79, 59 and 114 s; brown-out 45, 26 and 70 s. The power run started 34 minutes into the spec runs, after the sensor runs that the rows before it need, and ran alone for its last 12 minutes. The CI run is within its 120 minutes and over the 30-minute aim, and the sign-off is at 369 CPU minutes against the aim of 200; the model rows (about 140 minutes of CPU), the sensor runs (91), the power run (23) and the linearity runs (32) take most of it.

Fewer temperatures were tried on the same netlist by feeding subsets of the CI run's eight settled runs to ``benches/linearity_figures.py`` (each temperature starts from 0 V on its own, so a subset equals a shorter run of the same deck). None agrees with the eight-temperature figure within 0.05 C, because the residual is not a smooth bow. At tt the eight temperatures give 0.575 C, against 0.461 C for 0, 20, 50 and 70 C, 0.432 C for 0, 30, 40 and 70 C, 0.440 C for five temperatures 20 C apart and 0.419 C for 0, 10, 30, 50 and 70 C. At slow the same sets give 1.102, 0.945, 0.792, 0.883 and 0.850 C, and at fast 0.439, 0.423, 0.349, 0.334 and 0.393 C. The bench therefore keeps its eight temperatures.

The supply bench now runs three starts of 3.2 ms in one deck where it ran one run of 3.1 ms, so at the speed of the run on 7c6b195 it would take about three times its 143 to 169 s. The clean-clone CI run on e98e517 ran on a machine on which the same ngspice work took three to five times as long: the model took 364 to 688 s of CPU a sample (117 to 156 s on 7c6b195), the supply runs 2713, 2245 and 2789 s at tt, slow and fast, the start-up runs 415, 306 and 612 s (79, 59 and 114 s on 7c6b195), and the earlier one-run supply deck, re-run at tt beside two other ngspice runs, 468 s against 154 s. That run had every bench time-out doubled (patience = 2). Even so, the linearity run at fast was cut off at its 60 minutes with 6 of its 8 temperatures done, so a clean-clone CI run on that machine cannot pass, and the setting was taken out again. The run was stopped after 2 hours 29 minutes, with the model, agreement, mirror, start-up, supply and linearity runs ended, the sensor runs going and the power run not started.


The CI run on e1c0621 did not finish within the 120 minutes that a CI run may take. The machine of this release runs one ngspice job at about half the speed of the machine of the run on 7c6b195: the start-up bench at tt took 163 s of CPU alone and 166 to 201 s with eight copies side by side, against 79 s in that CI run, so its eight cores scale well and the e98e517 figures above were taken under other load. Three changes cut the sign-off for it. The model takes its path factors from a table of the die without mismatch (section 3.6), which takes the model's 60 runs from about 150 to about 35 s of CPU each at the speed of the run on 7c6b195. The power bench runs its core and its controller netlist side by side (section 3.3). The sensor, linearity and supply benches, whose runs at fast would take about 26, 26 and 20 minutes on this machine by the times of the run on 7c6b195 at half the speed, have a time-out of 45 minutes in place of 30, so that a run at the edge of its limit is not cut off.
The CI run on 450007c, the release with those three changes, did not finish within its 120 minutes either. The start-up bench is not typical of the core decks: the sensor deck at tt and 35 C took 1250 s with seven other ngspice runs beside it and 669 s with two, so eight runs side by side do about four runs' work, and the sign-off had been estimated at about half its length. Four more changes cut its CPU time, each checked by the runs named.

- The sensor bench runs the controller's RTL in the one-pair wrapper of the steering and power benches, so its first conversion starts 14 ring P periods after reset in place of 40 (design review, row M5). `signoff sim signoff/livetherm.toml sensor --corner tt,fast -j 6` (schematic bias and buffer, extracted rings and mirror) read a count error of 0.54, 0.23 and 0.09 LSB at tt and 0.003, 0.40 and 0.73 LSB at fast (0, 35 and 70 C), a drift of 0.0046 to 0.017% and no false edge, in 1250 to 1324 s a run with eight runs side by side.
- The steering bench runs at LENGTH 4, with quarters of four ring P periods. `signoff sim signoff/livetherm.toml steering --corner tt` read a step of 8.02% and a quarter spread of 0.804%, against 0.516% at LENGTH 5 in the CI run on 7c6b195, and no false edge, in 938 s beside two other runs. The spread comes from the swapped half (ratios 1.8209 and 1.8063). A quarter of four periods holds a larger share of the periods just after the state change than one of eight, which may explain the rise; that has not been checked.
- The core decks (sensor, steering, swap, linearity, agreement, start-up, brown-out and the power bench's core) solve with KLU. The sensor deck at tt and 35 C, each run beside two others, read T_P 103.485 µs, T_N 59.6253 µs and ratio 1.73559 with both solvers and a count error of 0.230496 against 0.230572 LSB, in 441 s against 669 s. KLU with bypass took 371 s, but on the sensor deck at fast and 70 C it moved T_P by −0.19% and T_N by +0.18% (ratio 1.72653 against 1.7329), and was not taken. The supply deck keeps the default solver: with KLU (`signoff sim signoff/livetherm.toml supply --corner tt,slow,fast -j 3`) it read −1.284, −1.994 and −0.628 C/V and a settling change of +0.058, −0.048 and +0.273 C/V, in about 17 minutes a corner against 25 to 28, which would leave the supply row at slow 0.006 C/V inside its limit and redraw the scatter of section 3.7. The mirror deck keeps it too: with KLU its 30 runs at tt read the same figures and took 104 s a run on average beside seven others, against 47 s with the default solver in the CI run of the same release. The same deck run twice with the default solver read count errors of 0.230558 and 0.230572 LSB and drifts of 0.0065 and 0.0071%, so the core runs with d_cosim do not repeat to the last digit.
- The power bench's controller netlist run takes steps of up to 10 µs between clock edges, where the default cap of 1 µs made 5906 of its 17,405 time points. `signoff sim signoff/livetherm.toml power --corner tt` then read CODE 28 against 27.93 (0.069 LSB), 0.33488 µW and a clock error of 0.00039%, as before, with 12,382 time points in 42.5 minutes of wall time beside seven other runs. The same netlist deck at reltol 1e-3 in place of 1e-4, run on its own beside four to seven other runs, took 6290 time points in 31.5 minutes and read the same CODE, with a controller power of 0.01756 µW against 0.01767 µW (0.33478 µW in all); the bench now runs it so.

A clean-clone CI run on ac709dd, with the first four of these changes, was stopped 42 minutes into its sign-off, when an estimate from its run times put its end near 115 minutes. Its finished runs read, with eight runs side by side: model_agreement −0.0192, −0.0170 and −0.0298% at tt, slow and fast (745 to 980 s a corner); nonlinearity 0.561, 1.116 and 0.413 C (1619, 1491 and 1995 s); the supply rows equal to those of the CI run on e98e517 in every printed digit (1531 to 1697 s), so the supply deck repeats exactly; start-up 371, 465 and 339 µs for the bias; and the sensor at tt, 0 and 35 C, in 902 and 982 s. The model's 60 runs and the mirror's 90 took the first 21 minutes. The controller netlist's tolerance was loosened after it.

The clean-clone CI run on fa7cff1 (empty HOME), with all five changes, exited 0 in 97 minutes 15 seconds. `signoff run signoff/livetherm.toml` took 5609 s of wall time and 37,249 s of CPU and ended OPEN, with its spec runs in 5084 s, the four planted faults caught in 525 s, and every missed row under ``signoff/pending``; the mirror, ring_n and ring_p configurations passed in 32, 31 and 66 s. Its longest runs, read from their folders as above, were linearity at fast, tt and slow (1913, 1691 and 1460 s), supply at fast, tt and slow (1888, 1675 and 1525 s), power (1391 s, the controller netlist included) and the sensor at fast (1046 to 1110 s a temperature). The power run started 58 minutes into the sign-off and no longer ran alone at its end. The margin to 120 minutes is about 23 minutes on this machine; a machine with fewer cores would not finish.
