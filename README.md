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

The figures below come from the clean-clone CI run of this release (`bash .ci/run`, which runs `signoff run signoff/livetherm.toml`). The supply figures are given through the nominal line of that run, which `python/livetherm/line.py` now holds. Every bench simulates the extracted netlists of ring_p, ring_n and the mirror (capacitance only) with the bias and buffer schematics, so each figure is marked "extracted". The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high R and C) and fast (ff, 1.98 V, 70 C, low R and C), and the sensor and supply benches set their own temperatures. Rows not met, and parts not built yet, stand in `signoff/pending` and are marked there.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| function_tt, function (0, 35, 70 C) | at most 1 LSB | 0.92 LSB | 0.43 LSB | 0.39 LSB |
| sensor_drift (project) | at most 0.05% | 0.008% | 0.002% | 0.004% |
| mirror_spread (3σ of 30 samples) | ±3% | −1.94 to +1.64% | −2.16 to +1.65% | −1.83 to +1.49% |
| trim_step | 0.2 to 0.25% | 0.224 to 0.233% | 0.224 to 0.232% | 0.226 to 0.234% |
| trim_range_low | at most −3.2% | −3.80 to −3.56% | −3.80 to −3.56% | −3.80 to −3.57% |
| trim_range_high | at least +3.2% | +3.37 to +3.52% | +3.36 to +3.52% | +3.40 to +3.55% |
| nonlinearity | at most 1.2 C | 0.58 C | 1.10 C | 0.44 C |
| supply_sensitivity (35 C) | ±2 C/V | −3.87 C/V (missed) | −1.22 C/V | −5.03 C/V (missed) |
| startup_bias | at most 1000 µs | 371 µs | 466 µs | 339 µs |
| startup_rings | at most 1000 µs | 68 µs | 212 µs | 25 µs |
| brownout_rings (project) | at most 1000 µs | 217 µs | 609 µs | 69 µs |
| swap (project) | ±0.1% | +0.076% | +0.288% (missed) | +0.168% (missed) |
| leakage (project) | ±0.02% | | | +0.0041% |
| steering_step (project) | at least +4% | +7.78% | | |
| steering_spread (project) | at most 1% | 0.47% | | |
| edge faults of every ring bench (project) | 0 | 0 | 0 | 0 |
| power (core + controller) | at most 1.5 µW | 0.328 µW (0.316 + 0.012) | | |
| power_count (project) | at most 1 LSB | 0.06 LSB | | |

The mirror bench also prints the largest and smallest single trim step of each sample. Over the 30 samples they span 0.240 to 0.447% and 0.122 to 0.220% at tt, 0.246 to 0.460% and 0.125 to 0.221% at slow, and 0.240 to 0.414% and 0.119 to 0.224% at fast, and every sample is monotonic.

The power bench runs in two parts within one ngspice run. The core runs with the controller's RTL through d_cosim, as in the sensor bench, and gives the core's supply power over the count window and the two ring periods. The synthesised controller netlist then runs alone as transistors, clocked by ideal clocks at those periods over one LENGTH 4 conversion, and gives its own power and its CODE. With the whole sensor in one transistor-level run, ngspice upsets the netlist's flip-flops wherever a ring edge cuts the time step, and one conversion takes about 35 minutes of CPU (design notes, section 3.3). The sensor and steering benches run the controller's RTL through ngspice's d_cosim behind transistor-level sky130_fd_sc_hd buffers.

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
make            # netlists, controller, and the typical sensor bench at 0, 35 and 70 C
make check      # unit and logic tests, then the whole sign-off (the test command of CI)
make crossings  # block benches at the corner crossings, once and outside CI
make sweep      # error model over 300 mismatch samples at tt and the skewed corners, outside CI
make flow       # controller through the stock OpenROAD flow on sky130hd
```
