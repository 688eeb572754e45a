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

RESULTS_TABLE

## Tools and set-up

The project needs the `signoff` command, which is its sign-off: `signoff run signoff/livetherm.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. The other tools are xschem, ngspice, Yosys and Icarus Verilog with the sky130A PDK under `PDK_ROOT`, and Python 3 with numpy and pytest.

```
make          # netlists, controller, and the typical sensor bench at 0, 35 and 70 C
make check    # unit and logic tests, then the whole sign-off (the test command of CI)
```
