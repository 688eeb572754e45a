* livetherm model block run: one ring on the mirror's output path
* ============================================================================
* model_path.sp  a ring's periods on the mirror at one temperature, code 16,
*                normal state
* ============================================================================
* The ring runs feed each ring from a bench copy of the mirror's final
* cascode. In the mirror, the port's swing at the end of each timing ramp
* pulls the final cascode's source and gate nodes, which carry the other
* legs' devices, and the charge they return at the next stage start shortens
* the ring P period by about 0.3% at tt against the bench copy. This run
* puts one ring on the mirror itself, with its gates held at the bias
* voltages of the mirror run at this temperature, so the model can scale
* the ring's law by its period here over the law's period at the mirror
* run's current. The other output runs into a copy of its ring's switches,
* as in the mirror run: with both rings on the mirror, each ring's single
* periods scattered by 1e-4 to 4e-4 as the other ring's edges fell at
* different points of its ramp. Each ring and temperature is a deck of its
* own, so the six runs of a sample can go side by side.
*
* The model fills in TEMP, NBIAS, GATE_SOURCE (VDD less PBIAS), STOP,
* OUTPUT, and P and N, which pick the ring.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/ring_ports.spice

vdd      VDD      0      {vdd}

* Gate voltages from the mirror run; PBIAS follows VDD as the generator's
* does
vnbias   NBIAS    0      @NBIAS@
vpbias   VDD      PBIAS  @GATE_SOURCE@

* Code 16, normal state
rtrim4   TRIM4    VDD    1k
rtrim3   TRIM3    0      1k
rtrim2   TRIM2    0      1k
rtrim1   TRIM1    0      1k
rtrim0   TRIM0    0      1k
rswap    SWAP     0      1k
rchop    CHOP     0      1k

* ngspice draws each device's mismatch in the order of the netlist, so an
* unpowered generator stands first, as in the mirror run, and the mirror
* here draws the mirror run's mismatch. With it, a test at seed 7 read the
* mirror run's two currents within 1e-6; without it, 0.3% apart. The ring
* draws its own, so the path factor also holds the difference between this
* run's ring and the ring run's.
xbias    DEAD_N   DEAD_P 0 0 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP SINK_P SOURCE_N VDD 0 mirror

* ----------------------------------------------------------------------------
* The ring and the buffer's input stage, as in the ring run; the other
* ring's port
* ----------------------------------------------------------------------------
* Ring P sinks its current into the mirror's ISINK_P output and ring N
* draws its current from ISRC_N; vmeas reads it, as the steady value over
* whole periods. The model comments out the other ring's lines: P is empty
* and N is "*" for ring P, and the other way round for ring N.
@P@vmeas    RING_IN  SINK_P   0
@P@xring_p  RING_IN  OUT    VDD 0 ring_p
@N@vmeas    SOURCE_N RING_IN  0
@N@xring_n  RING_IN  OUT    VDD 0 ring_n
xmb1p    MID      OUT    VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmb1n    MID      OUT    0   0   sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
@P@xport_n  SOURCE_N T_N    VDD 0 ring_n_port
@P@vsrc     T_N      0      0.25
@N@xport_p  SINK_P   T_P    VDD 0 ring_p_port
@N@vsink    T_P      0      {vdd-0.35}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Ring tolerances, as in the ring runs; KLU solves the same matrix as the
* default solver (periods within 1e-6 at tt) in about 20% less time. The
* mirror's cascode nodes start from 0 V and settle over about four ring P
* periods, so a run lasts seven of ring P's periods or nine of ring N's as
* the ring's law estimates them, and the reader checks that the periods it
* takes have settled.
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15 klu
option temp=@TEMP@
save out i(vmeas)
tran 0.1u @STOP@ 0 uic
wrdata @OUTPUT@ out i(vmeas)
.endc
.end
