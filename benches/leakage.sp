* ============================================================================
* leakage.sp  timing-node leakage of both rings, inputs open
* ============================================================================

vdd     vdd 0  {vdd}

* Rings with their current inputs open
xring_p  isink_open ring_p vdd 0 ring_p
xring_n  isrc_open  ring_n vdd 0 ring_n

* Stage 1 of each ring held in its ramp
* Top-level sources on the flattened node names hold the first stage's
* timing node at mid-ramp, its raw node cleared and its latch in the timing
* state. The timing-node source then carries exactly the node's leakage.
vt_p     xring_p.t1   0  {vdd - 0.47}
vraw_p   xring_p.p1   0  0
vlatch_p xring_p.qb   0  {vdd}
vt_n     xring_n.t1   0  0.275
vraw_n   xring_n.n1   0  {vdd}
vlatch_n xring_n.x1   0  0

* Ring currents from a bias and mirror, outputs at mid-swing
xbias   nbias pbias vdd vdd 0 bias
xmirror nbias pbias vdd 0 0 0 0 0 0 isink source vdd 0 mirror
vsink   isink   0  {vdd - 0.47}
vsource source  0  0.275

.control
set num_threads=1
option gmin=1e-15
op
* Leakage that adds to each ring's timing current counts positive.
let leak_p = -i(vt_p)
let leak_n = i(vt_n)
let irefn = -i(vsink)
let irefp = i(vsource)
let net_pct = 100 * (leak_p / irefn - leak_n / irefp)
let leak_p_pa = 1e12 * leak_p
let leak_n_pa = 1e12 * leak_n
echo "leak_p_pa = $&leak_p_pa"
echo "leak_n_pa = $&leak_n_pa"
let irefn_na = 1e9 * irefn
let irefp_na = 1e9 * irefp
echo "irefn_na = $&irefn_na"
echo "irefp_na = $&irefp_na"
echo "net_pct = $&net_pct"
.endc
.end
