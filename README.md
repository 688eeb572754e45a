# livetherm

livetherm is a clock-free temperature sensor IP for SKY130, made for the laser-driver corner of an optical-link transceiver. Two CMOS-thyristor ring oscillators run from one subthreshold bias current. Ring P's period follows 2·C0·|Vthp|/IREFN and ring N's follows 2·C3·Vthn/IREFP, so the period ratio T_P/T_N tracks Vthp/Vthn while the bias current's own temperature law cancels. A long-channel mirror bank makes IREFN and IREFP, and a steering network swaps which current feeds which ring, so every conversion is averaged over both states. A SystemVerilog controller counts ring N during a fixed number of ring P periods. The host converts the count to temperature with one nominal line fixed at typical, after one trim point at 35 C. The target is ±2.5 C from 0 to 70 C on under 1.5 µW from 1.8 V.

```
              NBIAS, PBIAS                ISINK_P   +--------+  RING_P  +--------+  CLK_P
  +------+  ---------------->  +--------+ --------> | ring_p | -------> | buffer | -------+
  | bias |                     | mirror |           +--------+          +--------+        |
  +------+                     |  trim  | ISRC_N    +--------+  RING_N  +--------+  CLK_N |
                               |  swap  | --------> | ring_n | -------> | buffer | ---+   |
                               +--------+           +--------+          +--------+    |   |
                                  ^  TRIM[4:0], SWAP, CHOP                            v   v
                                  +---------------------------------------------- livetherm_ctrl
                                                                                   CODE, DONE
```

## Results

The figures below come from the clean-clone CI run on commit fa7cff1 (`bash .ci/run` with an empty HOME, which runs `signoff run` on each configuration in `signoff/`; 97 minutes 15 seconds in all on an 8-core machine). Its spec check ended OPEN with 36 of 40 items passed, all four planted faults were caught, and the mirror, ring_n and ring_p configurations ended in SIGNOFF PASS. The rows still missed (inaccuracy_high and inaccuracy_low at fast, swap at slow and fast, and supply_settling at fast) are listed in `signoff/pending` with their figures. Every transistor bench simulates the extracted netlists of ring_p, ring_n and the mirror (capacitance only) with the bias and buffer schematics. The model rows come from the error model built from block runs of the same corner and sample, the logic rows from the RTL and the gate netlist in Icarus, and the flow rows from the routed controller. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C). The sensor, supply and agreement benches set their own temperatures, a range covers temperatures or mismatch samples, and a 3σ row gives the mean less and plus three standard deviations. Rows that are missed stand in `signoff/pending` with their best figures. The table is printed by `doc/results_table.py` from the run's `values.csv`.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| inaccuracy_high | ≥ -2.5 and ≤ 2.5 C | 0.194 to 0.829 | 0.398 to 1.98 | -0.101 to 3.01 | model from block runs (extracted rings and mirror) |
| inaccuracy_low | ≥ -2.5 and ≤ 2.5 C | -2.02 to -0.838 | -0.584 to -0.0678 | -4.05 to -1.67 | model from block runs (extracted rings and mirror) |
| cal_error | ≥ -0.2 and ≤ 0.2 % | -0.133 to 0.115 | -0.152 to 0.0957 | -0.128 to 0.151 | model from block runs (extracted rings and mirror) |
| model_agreement | ≥ -0.1 and ≤ 0.1 % | -0.0192 | -0.017 | -0.0298 | extracted core against the model |
| mirror_spread | ≥ -3 and ≤ 3 % | -1.94 to 1.64 | -2.16 to 1.65 | -1.83 to 1.49 | extracted rings and mirror, bias and buffer schematics |
| trim_step | ≥ 0.2 and ≤ 0.25 % | 0.224 to 0.233 | 0.224 to 0.232 | 0.226 to 0.234 | extracted rings and mirror, bias and buffer schematics |
| trim_range_low | ≤ -3.2 % | -3.8 to -3.56 | -3.8 to -3.56 | -3.8 to -3.57 | extracted rings and mirror, bias and buffer schematics |
| trim_range_high | ≥ 3.2 % | 3.37 to 3.52 | 3.36 to 3.52 | 3.4 to 3.55 | extracted rings and mirror, bias and buffer schematics |
| nonlinearity | ≤ 1.2 C | 0.561 | 1.12 | 0.413 | extracted rings and mirror, bias and buffer schematics |
| supply_sensitivity | ≥ -2 and ≤ 2 C/V | -1.28 | -1.98 | -0.653 | extracted rings and mirror, bias and buffer schematics |
| startup_bias | ≤ 1000 us | 371 | 465 | 339 | extracted rings and mirror, bias and buffer schematics |
| startup_rings | ≤ 1000 us | 68.1 | 212 | 24.8 | extracted rings and mirror, bias and buffer schematics |
| function_tt | ≤ 1 LSB | 0.0922 to 0.541 |  |  | extracted rings and mirror, bias and buffer schematics |
| function | ≤ 1 LSB | 0.0922 to 0.541 | 0.146 to 0.573 | 0.00267 to 0.726 | extracted rings and mirror, bias and buffer schematics |
| power | ≤ 1.5 uW | 0.335 |  |  | extracted rings and mirror, bias and buffer schematics |
| logic_bench | ≤ 0 | 0 |  |  | RTL and gate netlist (Icarus) |
| logic_checks | ≥ 1 | 606 |  |  | RTL and gate netlist (Icarus) |
| logic_reset | ≤ 0 | 0 |  |  | RTL and gate netlist (Icarus) |
| flow_setup | ≥ 0 ns | 15.7 |  |  | routed controller (OpenROAD) |
| flow_hold | ≥ 0 ns | 0.206 |  |  | routed controller (OpenROAD) |
| flow_drc | ≤ 0 | 0 |  |  | routed controller (OpenROAD) |
| steering_step | ≥ 4 % | 8.02 |  |  | extracted rings and mirror, bias and buffer schematics |
| steering_edges | ≤ 0 | 0 |  |  | extracted rings and mirror, bias and buffer schematics |
| steering_spread | ≤ 1 % | 0.804 |  |  | extracted rings and mirror, bias and buffer schematics |
| leakage | ≥ -0.02 and ≤ 0.02 % |  |  | 0.0041 | extracted rings and mirror, bias and buffer schematics |
| cal_error_nominal | ≥ -0.2 and ≤ 0.2 % | 0.0472 | -0.0577 | 0.0457 | model from block runs (extracted rings and mirror) |
| sensor_drift | ≤ 0.05 % | 0.005 to 0.0168 | 0.0137 to 0.0211 | 0.0051 to 0.00846 | extracted rings and mirror, bias and buffer schematics |
| sensor_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| linearity_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| supply_settling | ≥ -0.25 and ≤ 0.25 C/V | -0.0188 | -0.0561 | 0.252 | extracted rings and mirror, bias and buffer schematics |
| supply_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| path_table | ≤ 0.001 % | 2.87e-08 | 4.81e-08 | 4.56e-08 | extracted core against the model |
| agreement_edges | ≤ 0 | 0 | 0 | 0 | extracted core against the model |
| swap_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| startup_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| brownout_rings | ≤ 1000 us | 217 | 609 | 69.1 | extracted rings and mirror, bias and buffer schematics |
| brownout_edges | ≤ 0 | 0 | 0 | 0 | extracted rings and mirror, bias and buffer schematics |
| swap | ≥ -0.1 and ≤ 0.1 % | 0.0765 | 0.288 | 0.156 | extracted rings and mirror, bias and buffer schematics |
| power_count | ≤ 1 LSB | 0.0691 |  |  | extracted rings and mirror, bias and buffer schematics |
| power_edges | ≤ 0 | 0 |  |  | extracted rings and mirror, bias and buffer schematics |

The mirror bench also prints the largest and smallest single trim step of each sample. Over the 30 samples they span 0.240 to 0.447% and 0.122 to 0.220% at tt, 0.246 to 0.460% and 0.125 to 0.221% at slow, and 0.240 to 0.414% and 0.119 to 0.224% at fast, and every sample is monotonic.

The power bench runs two circuits side by side, each in its own ngspice process. The core runs with the controller's RTL through d_cosim, behind a testbench wrapper that cuts the start-up search to one pair, and gives the core's supply power over the count window and the two ring periods. The synthesised controller netlist runs alone as transistors, on PWL clocks at the core's count-window periods as the deck states them (read from the bench's core run on e1c0621; the post script fails the run if the core's periods move from them by more than 0.2%), through the whole start-up search and one LENGTH 4 conversion, and gives its own power and its CODE. Ring N's clock starts in the search's last turnaround, because the netlist's run time goes with its clock edges and only the conversion is read. With the whole sensor in one transistor-level run, one conversion took about 35 minutes of CPU, and the netlist's ring N counter miscounted where ngspice crossed a clock edge in a single time step (design notes, section 3.3). The sensor and steering benches run the controller's RTL through ngspice's d_cosim behind transistor-level sky130_fd_sc_hd buffers, in the same wrapper, so each reads the first conversion after one search pair. The search itself is judged on the model (cal_error), on the RTL and gate netlist in the logic bench and on the controller netlist in the power bench.

The controller, routed by `flow/run.sh` through the stock OpenROAD flow on sky130hd (slow and fast corners, 5% derate), takes a core of 17841 µm² (133.86 µm × 133.28 µm) with 785 standard cells of 8549 µm², besides 1736 fill, decap, tap and diode cells. Yosys alone maps it to 572 cells with 124 flip-flops and 5 clock gates.

The drawn cells have the outlines given below. Each is clean in DRC (KLayout and Magic) and matched in LVS by netgen in its own sign-off (`signoff run signoff/ring_p.toml`, `ring_n.toml` and `mirror.toml`).

| Cell | Width | Height | Area |
|---|---|---|---|
| ring_p | 259.98 µm | 23.86 µm | 6203 µm² |
| ring_n | 260.98 µm | 23.86 µm | 6227 µm² |
| mirror | 329.59 µm | 258.90 µm | 85331 µm² |

The ring figures at typical are given in the following table (TRIM = 16).

| Quantity | Value |
|---|---|
| T_P, T_N at 35 C | 103.5 µs, 59.6 µs (sensor bench, both steering states) |
| R = T_P/T_N at 0, 35 and 70 C | 1.7737, 1.7292 (line), 1.6857 (linearity bench) |
| Sensitivity S = (dR/dT)/R | −0.073%/K (R falls with temperature) |
| Nominal line | R = 1.72921 − 0.0012650·(T − 35 C), from the linearity bench at tt |
| Period law of each ring | T = Q/I + t0, with t0 of 7.8 µs (ring P) and 5.3 µs (ring N) at 20 nA (ring block benches) |

## Tools and set-up

The project needs the `signoff` command, which is its sign-off: `signoff run signoff/livetherm.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other tools are xschem, ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog and OpenROAD with the stock OpenROAD-flow-scripts under `/opt/orfs/flow` (or `FLOW_HOME`), the sky130A PDK under `PDK_ROOT`, and Python 3 with numpy, scipy and pytest (matplotlib for the datasheet plots).

```
make               # netlists, controller, and the typical sensor bench at 0, 35 and 70 C
make check         # unit and logic tests, then the whole sign-off (the test command of CI)
make crossings     # block benches at the corner crossings, once and outside CI
make sweep         # error model over 300 mismatch samples at tt and the skewed corners, outside CI
make path-factors  # the model's table of ring path factors, after any change to the rings or the mirror
make flow          # controller through the stock OpenROAD flow on sky130hd
```
