mvx_pair input offset
*----------------------------------------------------------------------
* pair.sp  input offset of the pair at the loop amplifier's bias
*----------------------------------------------------------------------
.include ../../cells/mvx_pair.spice

* inputs at VREF, one phit below VDDA
.param vcm={vdd - 0.026} vdrain={vdd - 0.3}

*------------------------------------------------------------------ bias
* Tail at twice the loop's 0.2 uA, both drains held one VDSsat below
* VDDA as the folding sources do
vinn  inn   0  {vcm}
vdiff inp   inn  0
vdp   dp    0  {vdrain}
vdn   dn    0  {vdrain}
itail tail  0  0.4u

xdut  inp inn dp dn tail 0 mvx_pair

* drain current difference
bdiff diff  0  v = i(vdp) - i(vdn)

.control
dc vdiff -5m 5m 20u
meas dc balance when v(diff)=0
let offset_mv = balance * 1e3
print offset_mv
.endc
.end
