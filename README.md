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
| function_tt, 0 C | at most 1 LSB | 0.25 LSB (CODE 28) | schematic | `signoff sim signoff/livetherm.toml sensor --corner tt` |
| function_tt, 35 C | at most 1 LSB | 0.48 LSB (CODE 27) | schematic | same run |
| function_tt, 70 C | at most 1 LSB | 0.31 LSB (CODE 27) | schematic | same run |
| mirror_spread | ±3% (3σ, 30 samples) | −1.50% to +1.01% (σ 0.42%) | schematic | `signoff sim signoff/livetherm.toml mirror --corner tt` |
| trim_step | 0.2 to 0.25% | 0.226 to 0.235% | schematic | same run |
| trim_range_low | at most −3.2% | −3.83 to −3.64% | schematic | same run |
| trim_range_high | at least +3.2% | +3.34 to +3.51% | schematic | same run |
| nonlinearity | at most 1.2 C (extracted) | 4.4 C, from one early ring N edge at 60 C and start-up drift (not met, see `signoff/pending`) | schematic | `signoff sim signoff/livetherm.toml linearity --corner tt` |
| supply_sensitivity | ±2 C/V | +0.64 C/V (+0.06 at slow, +3.5 at fast, not met) | schematic | `signoff sim signoff/livetherm.toml supply --corner tt` (and `--corner slow`, `--corner fast`) |
| startup_bias | at most 1000 µs | 369 µs | schematic | `signoff sim signoff/livetherm.toml startup --corner tt` |
| startup_rings | at most 1000 µs | 103 µs | schematic | same run |
| power | at most 1.5 µW | no figure: the run with the controller netlist needs over 30 min of CPU and timed out | schematic | `make power` (`signoff sim benches/power.toml power --corner tt`) |
| leakage (project row, fast) | ±0.02% | +0.0041% | schematic | `signoff sim signoff/livetherm.toml leakage --corner fast` |
| swap (project row) | ±0.1% | +0.243% at slow (not met, periods read before the rings have settled; tt and fast did not finish within the 30-minute bench limit), −0.023% at slow in the settled run before the turnarounds were kept biased | schematic | `signoff sim signoff/livetherm.toml swap --corner slow` |
| steering_step (project row) | at least +4% | +7.74% | schematic | `signoff sim signoff/livetherm.toml steering --corner tt` |
| steering_spread (project row) | at most 1% | 0.27% | schematic | same run |

The sensor bench runs the controller's RTL through ngspice's d_cosim behind transistor-level sky130_fd_sc_hd buffers, because one conversion of the synthesised netlist as transistors takes more than ten minutes. The power bench keeps that netlist and runs by `make power` outside sign-off. The sensor bench steps at up to 1 µs, so its printed ratio is coarser than the ring benches' and the ratios below come from the linearity bench.

The ring figures at typical are given in the following table (TRIM = 16). R at 35 C is interpolated between the 30 and 40 C points of the linearity run.

| Quantity | Value |
|---|---|
| T_P, T_N at 35 C | 98.6 µs, 57.4 µs (sensor run, both steering states) |
| R = T_P/T_N at 0, 35 and 70 C | 1.7634, 1.7150, 1.6644 (linearity run) |
| Sensitivity S = (dR/dT)/R | −0.080%/K (R falls with temperature) |
| Nominal line | R = 1.71132 − 0.0014087·(T − 35 C), from the linearity run of the first circuit |
| Reference current | 20.3 nA (9 × the 2.26 nA copy branch of the startup run) |

## Tools and set-up

The project needs the `signoff` command, which is its sign-off: `signoff run signoff/livetherm.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other tools are xschem, ngspice, Yosys and Icarus Verilog with the sky130A PDK under `PDK_ROOT`, and Python 3 with numpy and pytest.

```
make          # netlists, controller, and the typical sensor bench at 0, 35 and 70 C
make check    # unit and logic tests, then the whole sign-off (the test command of CI)
```
