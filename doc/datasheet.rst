==================================================
livetherm clock-free ratio temperature sensor (IP)
==================================================

1 Description
=============

livetherm measures die temperature on SKY130 as the period ratio of two CMOS-thyristor ring oscillators. Ring P is timed by a sink current that discharges a 1 pF MIM capacitor until a PMOS trip device fires, and ring N by a source current that charges an equal capacitor until an NMOS trip device fires. The ratio T_P/T_N follows \|Vthp\|/Vthn, while the common bias current's temperature law cancels. The reference and the use of the two rings follow "A CMOS-Thyristor Based Temperature Sensor with +0.37 °C/−0.32 °C Inaccuracy" (J. Li et al., Electronics, 2020), sections 2 and 3.

A self-biased subthreshold generator feeds a long-channel mirror bank. Leg LN sinks IREFN and leg LP sources IREFP, which carries a five-bit binary trim. The steering network has two states. In the normal state ring P runs on IREFN and ring N on IREFP. In the swapped state the same legs feed the other ring through 1:1 turnaround mirrors, which are chopped halfway through the swapped half. Each ring input is the drain of one final cascode that both currents share, so a timing node sees the same devices in both states.

At every power-up the controller steers both currents in turn into the same ring and searches the five-bit trim until the normal and swapped counts agree. It then counts ring N during M = 2^LENGTH periods of ring P in one continuous window. The first half of the window is counted in the normal state and the second half in the swapped state, so the first-order effect of the IREFP/IREFN ratio cancels in the sum. The host converts the ratio word CODE/M to temperature with one nominal line fixed at typical, after one trim point at 35 C.

2 Ports
=======

The ports of the top cell ``livetherm`` are listed in the following table. Digital ports are 1.8 V CMOS.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RST_N
     - input
     - Asynchronous reset of the controller. The analog blocks run whenever VDD is present. A falling RST_N also empties the generator's start-up capacitors, so the generator starts again, and the host must assert RST_N after every supply dip.
   * - LENGTH[3:0]
     - input
     - Count length, M = 2^LENGTH ring P periods. Values below 4 are taken as 4 and values above 14 as 14.
   * - CODE[15:0]
     - output
     - Ring N count of the last conversion, near M·T_P/T_N.
   * - DONE
     - output
     - High for one ring P period, two periods after CODE is loaded.
   * - CAL_DONE
     - output
     - High from the end of the start-up search until RST_N falls.
   * - TRIM_CODE[4:0]
     - output
     - Trim code found by the search, 16 until it ends.

3 Operation
===========

3.1 Start-up search
-------------------

After RST_N rises the controller holds TRIM at 16 and the steering network in the normal state while the generator settles. It then searches TRIM[4:0] by successive approximation, most significant bit first. Each decision counts ring N over a normal window (count A, SWAP = 0) and then over a swapped window of equal length (count B, SWAP = 1, CHOP low for the first half and high for the second). With x = IREFP/IREFN, A follows x and B follows 1/x, so A > B means that IREFP is too high and the bit under trial is cleared. A tie keeps the bit. After the fifth bit the controller counts the neighbour on the side where the crossing lies (one code up if the last bit was kept, one code down if it was cleared, code 31 counted again if it has no upper neighbour) and keeps whichever of the two codes has the smaller \|A − B\|, the code of the bit decisions on a tie. TRIM and TRIM_CODE then take that code, CAL_DONE rises and conversions follow.

Each window is one continuous count, and the trial code or the steering state changes on the ring P edge that opens it. The count of a B window reaches the controller through the ring N synchroniser about two ring N periods after the window closes, so each B window is followed by a turnaround of two ring P periods in the swapped state, whose count is dropped, before the next trial code starts with its A window. The lengths of the start-up stages are given in the following table, in ring P periods.

.. list-table::
   :header-rows: 1

   * - Stage
     - LENGTH 8 to 14
     - LENGTH 4 to 7
   * - Wait after RST_N rises
     - 32
     - 4
   * - Each A or B window
     - 2048
     - 2^(LENGTH−3)
   * - Turnaround after each B window
     - 2
     - 2
   * - Whole search (six pairs)
     - 24 620
     - 40 at LENGTH 4
   * - Time to CAL_DONE at tt, 27 C
     - about 2.6 s
     - about 4 ms at LENGTH 4

The wait of 32 periods is at least 2 ms at the shortest ring P period of any corner (about 74 µs at ff, 1.98 V and 70 C), by which time the generator is within 0.03% of its final current. At the test lengths 4 to 7 the wait is cut to 4 periods, so that the transistor benches fit their time, and a window of 2 to 16 periods resolves far less than a trim step. These lengths serve the benches only. At LENGTH 8 to 14 the A count is near 2048·R, about 3500, and one trim step of 0.23% moves A/B by 0.46%, or about 16 counts, so a count resolves a sixteenth of a step.

3.2 Conversion
--------------

Conversions follow the search back to back, each closing on the ring P edge that opens the next. Within a window of M = 2^LENGTH ring P periods the steering signals change on ring P edges as given in the following table.

.. list-table::
   :header-rows: 1

   * - Ring P periods of the window
     - SWAP
     - CHOP
   * - 0 to M/2 − 1
     - 0
     - 0
   * - M/2 to 3M/4 − 1
     - 1
     - 0
   * - 3M/4 to M − 1
     - 1
     - 1

The ring N counter runs through both changes. It is enabled through a two-flop synchroniser in its own clock domain, and the window starts and ends through the same synchroniser, so its latency cancels and \|CODE − M·R\| is at most 1 LSB. CODE, the held counts A and B and the search registers are clocked through sky130_fd_sc_hd__dlclkp gates, so only the two ring counters and the synchroniser toggle at the ring rate. The count that closes as the first conversion opens is the last turnaround's, and it is not loaded into CODE. DONE is high for one ring P period, two periods after CODE is loaded, so the first DONE comes 58 ring P periods after RST_N rises at LENGTH 4. The conversion time is M·T_P, about 1.7 s at LENGTH 14 and 0.43 s at LENGTH 12 at tt and 27 C (T_P near 104 µs). One LSB of CODE/M is 1/M, which is 0.048 C at LENGTH 14 through the nominal line.

The counting depends on ring N being the faster ring (R > 1 at every corner and temperature, 1.645 to 1.811 in the linearity bench), because the held counts load on the falling ring N edge within the stage that follows a window.

3.3 Host conversion and production trim
---------------------------------------

The host forms the ratio word W = CODE/M and converts it with the nominal line, which was fixed at typical from the linearity bench at tt with the extracted rings and mirror:

  T = 35 C + (W − W35)/(−0.0012650 per kelvin),

where W35 is the part's own word at 35 C. The production trim is one reading at 35 C and 1.8 V, at LENGTH 14, after CAL_DONE. The host stores that word as W35, so the trim is an offset on the nominal line and keeps its slope. A gain trim, which scales W to the nominal line at 35 C, would keep the relative slope instead and leave about twice the error at the range ends at the skewed process corners (section 6). The nominal line's value at 35 C (1.72921) serves only as a check of the trim reading.

4 Blocks
========

The IP contains the cells listed below. Leaf cells are xschem schematics and the levels above them are SPICE netlists.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source
     - Contents
   * - bias
     - ``xschem/bias.sch``
     - Self-biased subthreshold generator with its start-up branch. NBIAS and PBIAS come from an NMOS and a PMOS diode in one branch. The devices whose drains would follow VDD carry cascodes, so the current hardly moves with the supply (livetherm design notes, section 3.1).
   * - mirror
     - ``xschem/mirror.sch``, ``layout/mirror.tcl``
     - LN and LP legs with their own cascodes, the five-bit trim, the chopped turnarounds, the steering switches and one final cascode for each ring. Each turnaround holds its diode drain and its output drain at the same voltage near its rail, through a cascode pair of its own, so its gain does not depend on where the ring port sits. The idle turnarounds run on copies of the leg currents, so the rings see no gap in their currents when SWAP rises.
   * - ring_p, ring_n
     - ``xschem/ring_p.sch``, ``xschem/ring_n.sch``, ``layout/ring_p.tcl``, ``layout/ring_n.tcl``
     - Two-stage thyristor rings with 22 µm × 22 µm MIM timing capacitors, joined through a set-reset latch.
   * - buffer
     - ``xschem/buffer.sch``
     - Two inverters from a regenerated ring node to a controller clock pin.
   * - livetherm_core
     - ``spice/livetherm_core.spice``
     - The analog cells and the estimated wire loads.
   * - livetherm_ctrl
     - ``rtl/livetherm_ctrl.sv``
     - Controller with the start-up search and the ratio counter, synthesised by Yosys onto sky130_fd_sc_hd (572 cells, 124 flip-flops, 5 clock gates). ``flow/run.sh`` places and routes it through the stock OpenROAD flow.
   * - livetherm
     - ``spice/livetherm.spice``
     - livetherm_core with the synthesised controller.

The ring P, ring N and mirror cells are drawn in Magic by the Tcl scripts named above, and the sensor benches simulate their extracted netlists. Their outlines are listed in the following table. Each is clean in DRC and in LVS against its schematic in its own sign-off (``signoff run signoff/ring_p.toml``, ``ring_n.toml`` and ``mirror.toml``). The mirror's leg units are drawn as common-centroid arrays, and the two stages of each ring are drawn alike and mirrored, so that their high and low times match.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (µm)
     - Height (µm)
     - Area (µm²)
   * - ring_p
     - 259.98
     - 23.86
     - 6203
   * - ring_n
     - 260.98
     - 23.86
     - 6227
   * - mirror
     - 329.59
     - 258.90
     - 85331

5 Results
=========

5.1 Rows of the specification
-----------------------------

Every row of the specification is given in the following table at the three sign-off corners, from the clean-clone CI run on commit fa7cff1 (``bash .ci/run``, which runs ``signoff run signoff/livetherm.toml``; 97 minutes 15 seconds in all). Its spec check ended OPEN with 36 of 40 items passed, and every planted fault was caught. The rows that it misses are listed in ``signoff/pending``. Where a row has mismatch samples, a range covers the samples, and a 3σ row gives the mean less and plus three standard deviations. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). The sensor, supply and agreement benches set their own temperatures. Rows that are missed stand in ``signoff/pending`` with their attempts in the livetherm design notes, section 3.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - inaccuracy_high
     - ≥ -2.5 and ≤ 2.5 C
     - 0.194 to 0.829
     - 0.398 to 1.98
     - -0.101 to 3.01
     - model from block runs (extracted rings and mirror)
   * - inaccuracy_low
     - ≥ -2.5 and ≤ 2.5 C
     - -2.02 to -0.838
     - -0.584 to -0.0678
     - -4.05 to -1.67
     - model from block runs (extracted rings and mirror)
   * - cal_error
     - ≥ -0.2 and ≤ 0.2 %
     - -0.133 to 0.115
     - -0.152 to 0.0957
     - -0.128 to 0.151
     - model from block runs (extracted rings and mirror)
   * - model_agreement
     - ≥ -0.1 and ≤ 0.1 %
     - -0.0192
     - -0.017
     - -0.0298
     - extracted core against the model
   * - mirror_spread
     - ≥ -3 and ≤ 3 %
     - -1.94 to 1.64
     - -2.16 to 1.65
     - -1.83 to 1.49
     - extracted rings and mirror, bias and buffer schematics
   * - trim_step
     - ≥ 0.2 and ≤ 0.25 %
     - 0.224 to 0.233
     - 0.224 to 0.232
     - 0.226 to 0.234
     - extracted rings and mirror, bias and buffer schematics
   * - trim_range_low
     - ≤ -3.2 %
     - -3.8 to -3.56
     - -3.8 to -3.56
     - -3.8 to -3.57
     - extracted rings and mirror, bias and buffer schematics
   * - trim_range_high
     - ≥ 3.2 %
     - 3.37 to 3.52
     - 3.36 to 3.52
     - 3.4 to 3.55
     - extracted rings and mirror, bias and buffer schematics
   * - nonlinearity
     - ≤ 1.2 C
     - 0.561
     - 1.12
     - 0.413
     - extracted rings and mirror, bias and buffer schematics
   * - supply_sensitivity
     - ≥ -2 and ≤ 2 C/V
     - -1.28
     - -1.98
     - -0.653
     - extracted rings and mirror, bias and buffer schematics
   * - startup_bias
     - ≤ 1000 us
     - 371
     - 465
     - 339
     - extracted rings and mirror, bias and buffer schematics
   * - startup_rings
     - ≤ 1000 us
     - 68.1
     - 212
     - 24.8
     - extracted rings and mirror, bias and buffer schematics
   * - function_tt
     - ≤ 1 LSB
     - 0.0922 to 0.541
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - function
     - ≤ 1 LSB
     - 0.0922 to 0.541
     - 0.146 to 0.573
     - 0.00267 to 0.726
     - extracted rings and mirror, bias and buffer schematics
   * - power
     - ≤ 1.5 uW
     - 0.335
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - logic_bench
     - ≤ 0
     - 0
     -
     -
     - RTL and gate netlist (Icarus)
   * - logic_checks
     - ≥ 1
     - 606
     -
     -
     - RTL and gate netlist (Icarus)
   * - logic_reset
     - ≤ 0
     - 0
     -
     -
     - RTL and gate netlist (Icarus)
   * - flow_setup
     - ≥ 0 ns
     - 15.7
     -
     -
     - routed controller (OpenROAD)
   * - flow_hold
     - ≥ 0 ns
     - 0.206
     -
     -
     - routed controller (OpenROAD)
   * - flow_drc
     - ≤ 0
     - 0
     -
     -
     - routed controller (OpenROAD)
   * - steering_step
     - ≥ 4 %
     - 8.02
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - steering_edges
     - ≤ 0
     - 0
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - steering_spread
     - ≤ 1 %
     - 0.804
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - leakage
     - ≥ -0.02 and ≤ 0.02 %
     -
     -
     - 0.0041
     - extracted rings and mirror, bias and buffer schematics
   * - cal_error_nominal
     - ≥ -0.2 and ≤ 0.2 %
     - 0.0472
     - -0.0577
     - 0.0457
     - model from block runs (extracted rings and mirror)
   * - sensor_drift
     - ≤ 0.05 %
     - 0.005 to 0.0168
     - 0.0137 to 0.0211
     - 0.0051 to 0.00846
     - extracted rings and mirror, bias and buffer schematics
   * - sensor_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - linearity_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - supply_settling
     - ≥ -0.25 and ≤ 0.25 C/V
     - -0.0188
     - -0.0561
     - 0.252
     - extracted rings and mirror, bias and buffer schematics
   * - supply_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - path_table
     - ≤ 0.001 %
     - 2.87e-08
     - 4.81e-08
     - 4.56e-08
     - extracted core against the model
   * - agreement_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted core against the model
   * - swap_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - startup_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - brownout_rings
     - ≤ 1000 us
     - 217
     - 609
     - 69.1
     - extracted rings and mirror, bias and buffer schematics
   * - brownout_edges
     - ≤ 0
     - 0
     - 0
     - 0
     - extracted rings and mirror, bias and buffer schematics
   * - swap
     - ≥ -0.1 and ≤ 0.1 %
     - 0.0765
     - 0.288
     - 0.156
     - extracted rings and mirror, bias and buffer schematics
   * - power_count
     - ≤ 1 LSB
     - 0.0691
     -
     -
     - extracted rings and mirror, bias and buffer schematics
   * - power_edges
     - ≤ 0
     - 0
     -
     -
     - extracted rings and mirror, bias and buffer schematics

5.2 Ratio and ring figures
--------------------------

Figure 1 shows the period ratio over temperature at the three corners, TRIM = 16 and the normal steering state, with the nominal line, and the bow of each corner about its own best-fit line. It comes from the linearity bench in the CI run with the extracted rings and mirror, and the plot is made by ``doc/plots/ratio_at_corners.py`` (matplotlib). The nominal line is

  R = 1.72921 − 0.0012650·(T − 35 C).

Each ring's period follows T = Q/I + t0 over its current, with the figures in the following table from the ring block benches at tt (``signoff sim signoff/ring_p.toml ring_p_block --corner tt`` and the same for ring_n, extracted), which step the current from 20 to 25 nA.

.. list-table::
   :header-rows: 1

   * - Ring
     - T at 20 nA (µs)
     - T at 25 nA (µs)
     - Q (fC)
     - t0 (µs)
     - d(ln T)/d(ln I)
   * - ring_p
     - 111.54
     - 90.79
     - 2076
     - 7.76
     - −0.923
   * - ring_n
     - 62.28
     - 50.89
     - 1139
     - 5.34
     - −0.905

Because t0 differs between the rings, R falls by about 0.4% when both currents rise by 25%.

.. figure:: plots/ratio_at_corners.png

   Figure 1. T_P/T_N at tt, slow and fast with the nominal line, and each corner's bow about its own line (linearity bench, extracted rings and mirror).

.. figure:: plots/trim_transfer.png

   Figure 2. IREFP/IREFN against the trim code at tt for the 30 mismatch samples of the mirror bench, at the eight codes that it reads.

.. figure:: plots/startup.png

   Figure 3. Start-up after a 10 µs supply ramp at the three corners: the generator's copy-branch current and ring P's clock (start-up bench).

6 Corner crossings
==================

Each block's shortest bench ran once at the crossings of the specification's ranges that sign-off does not run, outside CI (``make crossings``, nominal sample, extracted rings and mirror). The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Crossing
     - What it showed
   * - ss at 0 C and 1.62 V
     - Bias starts in 465 µs and the rings in 309 µs. Trim step 0.229%, range −3.69 to +3.42%.
   * - ff at 70 C and 1.62 V
     - Bias starts in 363 µs and the rings in 80 µs. Trim step 0.230%, range −3.70 to +3.46%.
   * - MIM capacitor high and low against tt transistors
     - Bias starts in 370 and 372 µs and the rings in 94 and 90 µs. Trim step 0.229%, range −3.69 to +3.43% at both.
   * - sf and fs, 0 to 70 C at 1.8 V
     - Slope of R within 3.4% of tt and bow under 0.5 C. A 35 C offset trim on the nominal line leaves ±1.20 C at the range ends at sf and ±0.98 C at fs, and a gain trim about twice as much. The error model gives +1.00/−1.72 C at sf and +0.05/−0.85 C at fs for the nominal sample.

The crossings ran with the rings as they stood before the fire-detector change (livetherm design notes, sections 1.1 and 4).

7 Power
=======

The power bench runs the core with the controller's RTL through d_cosim, then the synthesised controller netlist alone as transistors on ideal clocks at the core's ring periods over the start-up search and one LENGTH 4 conversion. Power is averaged over the conversion window. The breakdown at tt, 27 C and 1.8 V is given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (µW)
     - Source
   * - Core (bias, mirror, rings, buffers)
     - 0.317
     - core run with the controller's RTL, extracted rings and mirror
   * - Controller
     - 0.018
     - synthesised netlist as transistors on ideal clocks at the core's ring periods
   * - Total
     - 0.335
     - specification at most 1.5 µW

The figures are from the power bench in the clean-clone CI run on fa7cff1 (schematic bias and buffer, extracted rings and mirror), which read 0.3348 µW (core 0.3172 µW, controller 0.0175 µW). Its controller netlist runs on PWL clocks with a breakpoint at each edge, at reltol 1e-3, and counted CODE 28 against 27.93 from its clocks (row power_count, 0.069 LSB); on pulse clocks it had counted 36, where ngspice crossed a clock edge in one step (livetherm design notes, section 3.3).

8 Error budget
==============

The error model (``python/livetherm/model.py``) takes its parameters from block runs at the same corner and sample: each ring's period law T = Q/I + t0 on its steady current, scaled at 0, 35 and 70 C by the ring's period on the mirror's own output path, taken on the die without mismatch at each corner (livetherm design notes, section 3.6), and the mirror's currents at every code and steering state. It runs the start-up search and the LENGTH 14 conversion exactly as the controller does, and converts with the nominal line after the 35 C trim. Its budget lines at the nominal sample, each at the corner's own simulated sensitivity, are given in the following table. Systematic lines add linearly and the jitter line is a 3σ estimate from .noise of the ring currents, not from a transient.

.. list-table::
   :header-rows: 1

   * - Line (C)
     - tt
     - slow
     - fast
   * - Sensitivity S of this corner (%/K)
     - −0.0745
     - −0.0790
     - −0.0710
   * - Curvature against the fixed line
     - 0.73
     - 0.33
     - 1.15
   * - Slope against the nominal line's slope
     - 0.85
     - 2.13
     - 0.08
   * - Supply, 1.62 to 1.98 V at 35 C
     - 0.41
     - 0.23
     - 0.77
   * - Calibration residual
     - 0.00
     - 0.03
     - 0.00
   * - Quantisation, one count at LENGTH 14
     - 0.05
     - 0.05
     - 0.05
   * - Jitter, 3σ, estimate from .noise
     - 0.13
     - 0.12
     - 0.14
   * - Total
     - 2.17
     - 2.88
     - 2.18

The lines are from mismatch sample 1 of the model bench in the CI run. The total at slow and fast is above 2.5 C, and the rows of section 5.1 give the 3σ figures over 20 samples. The ratio noise, an estimate from .noise of the ring currents, is about 520 ppm rms over one ring P period, with the generator's own noise left out, which does not cancel between the legs and adds to it, and 33 ppm rms over one conversion at LENGTH 14.

9 Figures of merit
==================

The energy of one conversion and the figures of merit are compared with the three sensors behind the technique in the following table. Resolution is the rms of quantisation and of the jitter estimate from .noise at LENGTH 14. The relative inaccuracy is the error span over the temperature range. The resolution figure of merit is energy·resolution², and the accuracy figure of merit is energy·(relative inaccuracy)².

.. list-table::
   :header-rows: 1

   * - Sensor
     - Power
     - Conversion time
     - Energy
     - Resolution (C rms)
     - Inaccuracy (C), range
     - Resolution FoM (pJ·K²)
     - Accuracy FoM (nJ·%²)
   * - livetherm, LENGTH 14, tt (model and simulation)
     - 0.335 µW
     - 1.78 s
     - 0.60 µJ
     - 0.046
     - +0.89/−2.36 (3σ at tt), 0 to 70 C
     - 1260
     - 12 800
   * - CMOS-thyristor sensor (post-layout simulation)
     - 156 nW
     - 3.9 s
     - 0.61 µJ
     - 0.09
     - +0.37/−0.32, 0 to 80 C
     - 4900
     - 450
   * - BJT duty-cycle sensor (measured)
     - 39.7 µW
     - 1.3 ms
     - 51.6 nJ
     - 0.06
     - ±0.54 (3σ), −40 to 125 C
     - 186
     - 21.8
   * - Capacitively biased diode sensor (measured)
     - 2.2 µW
     - 6.4 ms
     - 14.1 nJ
     - 0.015
     - ±0.6 (3σ), −55 to 125 C
     - 3.2
     - 6.3

livetherm's power is that of the power bench (core and controller), its conversion time is 16384 ring P periods of 108.6 µs at tt and 27 C, and its resolution combines one count of quantisation (0.014 C rms) with the jitter estimate from .noise (0.044 C rms). Its inaccuracy is the model's at tt, so its accuracy figure of merit is an estimate, and at slow and fast it is worse.

The peers are "A CMOS-Thyristor Based Temperature Sensor with +0.37 °C/−0.32 °C Inaccuracy" (J. Li et al., Electronics, 2020, Table 1, post-layout simulation with a first-order fit), "A BJT-Based CMOS Temperature Sensor with Duty-Cycle-Modulated Output and ±0.5 °C (3σ) Inaccuracy from −40 °C to 125 °C" (Z. Huang et al., IEEE TCAS-II, 2021, Table I, measured) and "An Energy-Efficient Capacitively Biased Diode-Based Temperature Sensor in 55-nm CMOS" (Z. Tang et al., IEEE Solid-State Circuits Letters, 2021, Table I, measured).

10 Layout
=========

.. figure:: plots/ring_p_layout.png

   Figure 4. Layout of ring_p.

.. figure:: plots/ring_n_layout.png

   Figure 5. Layout of ring_n.

.. figure:: plots/mirror_layout.png

   Figure 6. Layout of the mirror bank, with the leg arrays at the left and the metal3 net tracks to the right of them.

11 Known limits
===============

The following limits of this release are known.

- The project row supply_settling, the change of the supply figure between the last two 0.75 ms windows, reads +0.252 C/V at fast against ±0.25 C/V. That run shows no settling trend, and the figure of a single window scatters by 0.05 to 0.13 C/V from window to window, whose source has not been found (design notes, section 3.7). The supply row is met at slow by 0.02 C/V, within that scatter. The same deck at reltol 3e-6 in place of 1e-5 moved R by +0.25% at slow and −0.24% at fast, and the supply figure to −1.47 and −1.11 C/V there (design notes, section 2).
- Inaccuracy after the 35 C trim is met at tt (3σ +0.83 and −2.02 C) and slow (+1.98 and −0.58 C) and missed at fast (+3.01 and −4.05 C) in the clean-clone CI run on fa7cff1, with the path factors of the die without mismatch. The curvature and supply dependence at ff add up past 2.5 C (livetherm design notes, section 3.5).
- The swap row, A/B against x² from the mirror's DC currents, is missed at slow and fast by up to 0.29% (design notes, section 3.4). The swap-averaged conversion cancels the first-order effect of x, so this bears on the search's end point and not on the conversion.
- One model run took 60 to 78 s of CPU a sample in `signoff sim signoff/livetherm.toml model --corner fast`, on a machine that runs ngspice about half as fast as that of the CI run on 7c6b195, against the 60 s a sample aimed at (design notes, sections 3.6 and 6).
- The clean-clone CI run on fa7cff1 took 97 minutes on an 8-core machine (sign-off 5609 s of wall time and 37,249 s of CPU), against the 30 minutes that CI aims at and within the 120 minutes that it may take (design notes, section 6).
- The power bench takes the controller from the Yosys netlist, and the routed netlist of the flow is not yet simulated.
- At LENGTH 4 to 7 the search's windows resolve less than a trim step and the wait is 4 ring P periods. These lengths serve the benches only.
- The host must assert RST_N after every supply dip, because a falling RST_N is what re-arms the generator's start-up.
