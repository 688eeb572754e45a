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

The figures below come from schematic simulations at the typical corner (tt, 1.8 V, 27 C unless a temperature is given), each made by the `signoff sim` command named in the last column. Sign-off runs every bench at the slow and fast corners too. Rows not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| function_tt, 0 C | at most 1 LSB | 0.36 LSB (CODE 25) | schematic | `signoff sim signoff/livetherm.toml sensor --corner tt --at temp=0,70` |
| function_tt, 35 C | at most 1 LSB | 0.14 LSB (CODE 25) | schematic | `signoff sim signoff/livetherm.toml sensor --corner tt --at temp=35` |
| function_tt, 70 C | at most 1 LSB | 0.19 LSB (CODE 24) | schematic | same run |
| mirror_spread | ±3% (3σ, 30 samples) | −1.73% to +1.10% (σ 0.47%) | schematic | `signoff sim signoff/livetherm.toml mirror --corner tt` |
| trim_step | 0.2 to 0.25% | 0.229 to 0.236% | schematic | same run |
| trim_range_low | at most −3.2% | −3.82 to −3.63% | schematic | same run |
| trim_range_high | at least +3.2% | +3.45 to +3.57% | schematic | same run |
| nonlinearity | at most 1.2 C (extracted) | 0.45 C | schematic | `signoff sim signoff/livetherm.toml linearity --corner tt` |
| supply_sensitivity | ±2 C/V | about −10 C/V (not met) | schematic | `signoff sim signoff/livetherm.toml supply --corner tt` |
| startup_bias | at most 1000 µs | 244 µs | schematic | `signoff sim signoff/livetherm.toml startup --corner tt` |
| startup_rings | at most 1000 µs | 91 µs | schematic | same run |
| power | at most 1.5 µW | no figure: the run with the controller netlist needs over 30 min of CPU and timed out | schematic | `make power` (`signoff sim benches/power.toml power --corner tt`) |
| leakage (project row, fast) | ±0.02% | +0.0037% | schematic | `signoff sim signoff/livetherm.toml leakage --corner fast` |
| swap (project row) | ±0.1% | +0.050% (A/B 0.99706, x² 0.99656) | schematic | `signoff sim signoff/livetherm.toml swap --corner tt` |

The sensor bench runs the controller's RTL through ngspice's d_cosim behind transistor-level sky130_fd_sc_hd buffers, because one conversion of the synthesised netlist as transistors takes more than ten minutes. The power bench keeps that netlist and runs by `make power` outside sign-off. The sensor bench steps at up to 1 µs, so its printed ratio is coarser than the ring benches' and the ratios below come from the linearity bench.

The ring figures at typical are given in the following table, from the linearity run above (TRIM = 16, normal steering state) and, for the periods, the startup run.

| Quantity | Value |
|---|---|
| T_P, T_N at 27 C | 102 µs, 59 µs |
| R = T_P/T_N at 0, 35 and 70 C | 1.7600, 1.7117, 1.6615 |
| Sensitivity S = (dR/dT)/R | −0.082%/K (R falls with temperature) |
| Nominal line | R = 1.71132 − 0.0014087·(T − 35 C) |
| Reference current | 21.5 nA (9 × the 2.39 nA copy branch of the startup run) |

## Tools and set-up

The project needs the `signoff` command, which is its sign-off: `signoff run signoff/livetherm.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other tools are xschem, ngspice, Yosys and Icarus Verilog with the sky130A PDK under `PDK_ROOT`, and Python 3 with numpy and pytest.

```
make          # netlists, controller, and the typical sensor bench at 0, 35 and 70 C
make check    # unit and logic tests, then the whole sign-off (the test command of CI)
```
