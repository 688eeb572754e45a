* livetherm model block run: both rings on the mirror's output paths
* ============================================================================
* model_path.sp  ring periods on the mirror, code 16, normal state
* ============================================================================
* The ring runs feed each ring from a bench copy of the mirror's final
* cascode. In the mirror, the port's swing at the end of each timing ramp
* pulls the final cascode's source and gate nodes, which carry the other
* legs' devices, and the charge they return at the next stage start shortens
* the ring P period by about 0.3% at tt against the bench copy. This run
* puts both rings on the mirror itself, with its gates held at the bias
* voltages of the mirror run at each block-run temperature, so the model can
* scale each ring's law by its period here over the law's period at the
* mirror run's current.

.include @HEADER@
.include @NETLIST@

vdd      VDD      0      {vdd}

* Gate voltages, set for each run from the mirror run; PBIAS follows VDD as
* the generator's does
vnbias   NBIAS    0      0.3
vpbias   VDD      PBIAS  0.8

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
* mirror run's two currents within 1e-6; without it, 0.3% apart. The rings
* draw their own, so the path factor also holds the difference between
* this run's rings and the ring runs'.
xbias    DEAD_N   DEAD_P 0 0 0 bias
xmir     NBIAS PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP CHOP SINK_P SOURCE_N VDD 0 mirror

* Currents into the rings, read as their steady values over whole periods
vmeas_p  ISINK_P  SINK_P   0
vmeas_n  SOURCE_N ISRC_N   0

* ----------------------------------------------------------------------------
* Rings and the buffers' input stages, as in the ring runs
* ----------------------------------------------------------------------------
xring_p  ISINK_P  OUT_P  VDD 0 ring_p
xring_n  ISRC_N   OUT_N  VDD 0 ring_n
xmb1p    MID_P    OUT_P  VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmb1n    MID_P    OUT_P  0   0   sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb3p    MID_N    OUT_N  VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmb3n    MID_N    OUT_N  0   0   sky130_fd_pr__nfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Ring tolerances, as in the ring runs. The mirror's cascode nodes start
* from 0 V and settle over about four ring P periods, so each run lasts
* seven of them as the law estimates them, and the reader checks that the
* periods it takes have settled.
option method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15
save out_p out_n i(vmeas_p) i(vmeas_n)

* One run a temperature, at the mirror run's bias voltages there
compose temps    values @TEMPS@
compose nbiases  values @NBIASES@
compose sources  values @GATE_SOURCES@
compose stops    values @STOPS@
let n = 0
while n < length(temps)
  let celsius = temps[n]
  let nbias = nbiases[n]
  let source = sources[n]
  let stop = stops[n]
  option temp=$&celsius
  alter vnbias dc = $&nbias
  alter vpbias dc = $&source
  tran 0.1u $&stop 0 uic
  wrdata model_path_{$&n}.txt out_p out_n i(vmeas_p) i(vmeas_n)
  destroy all
  let n = n + 1
end
.endc
.end
