mvx_array unit current ratio
*----------------------------------------------------------------------
* array.sp  sensor against the reference units at equal bias
*----------------------------------------------------------------------
.include ../../cells/mvx_array.spice

.param vsg=1.1 vsd=0.5

*------------------------------------------------------------------ bias
* The sensor and the four parallel units of M4 see the same VSG, VSD
* and zero VSB. GC at VDDA turns M1 and M2 off, so only M4 reaches X.
vdda  vdda  0  {vdd}
vsw   sw    0  {vdd}
vx    x     0  {vdd}
vgc   gc    0  {vdd}
vsg   sg    0  {vdd - vsg}
vgp   gp    0  {vdd - vsg}
vsd   sd    0  {vdd - vsd}
vdp   dp    0  {vdd - vsd}
vdr   dr    0  {vdd - vsd}

xdut  sw sd sg vdda 0 x gc gp dp dr mvx_array

.control
op
let unit_ratio = i(vsw) / (i(vx) / 4)
print unit_ratio
.endc
.end
