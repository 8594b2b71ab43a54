*----------------------------------------------------------------------
* mvx_pair.spice  NMOS input pair with dummies
*----------------------------------------------------------------------
.subckt mvx_pair INP INN DP DN TAIL VSS

* 160 um2 a device keeps the offset sigma near 0.55 mV. Twice the area
* cost the buffer 8 degrees of phase margin at ff_hot.
xp DP INP TAIL VSS sg13_hv_nmos w=16u l=10u
xn DN INN TAIL VSS sg13_hv_nmos w=16u l=10u

* Edge dummies, off
xdl VSS VSS VSS VSS sg13_hv_nmos w=16u l=10u
xdr VSS VSS VSS VSS sg13_hv_nmos w=16u l=10u
.ends mvx_pair
