* ============================================================================
* livetherm_core.spice  bias, mirror, rings and clock buffers
* ============================================================================

.subckt livetherm_core RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP CLK_P CLK_N VDD VSS

* Reference and mirror bank
xbias    NBIAS PBIAS RST_N VDD VSS bias
xmirror  NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP ISINK_P ISRC_N VDD VSS mirror

* Rings
xring_p  ISINK_P RING_P VDD VSS ring_p
xring_n  ISRC_N  RING_N VDD VSS ring_n

* Clock buffers
xbuf_p   RING_P CLK_P VDD VSS buffer
xbuf_n   RING_N CLK_N VDD VSS buffer

* Estimated wire loads
* These stand for routing on the nets that touch an undrawn block (bias,
* buffers, controller). The mirror and the rings are simulated from their
* extracted netlists, so ISINK_P and ISRC_N carry no estimate.
cw_nbias    NBIAS    VSS  20f
cw_pbias    PBIAS    VSS  20f
cw_ring_p   RING_P   VSS  3f
cw_ring_n   RING_N   VSS  3f
cw_clk_p    CLK_P    VSS  15f
cw_clk_n    CLK_N    VSS  15f
cw_trim4    TRIM4    VSS  10f
cw_trim3    TRIM3    VSS  10f
cw_trim2    TRIM2    VSS  10f
cw_trim1    TRIM1    VSS  10f
cw_trim0    TRIM0    VSS  10f
cw_swap     SWAP     VSS  10f
cw_chop     CHOP     VSS  10f

.ends livetherm_core
