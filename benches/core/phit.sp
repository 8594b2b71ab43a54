mvx_phit VREF against the thermal voltage
*----------------------------------------------------------------------
* phit.sp  VDDA - VREF in units of kT/q at the bias current
*----------------------------------------------------------------------
.include ../../cells/mvx_phit.spice

*------------------------------------------------------------------ bias
* RELB_H low closes the supply switch and opens the grounding switches
vdda  vdda  0  {vdd}
vrel  relb  0  0
iib   ib    0  30n

xdut  vdda 0 ib vref relb mvx_phit

* kT/q at the simulation temperature
bphit phit  0  v = 8.617333262e-5 * (temper + 273.15)

.control
op
let phit_ratio = (v(vdda) - v(vref)) / v(phit)
print phit_ratio
.endc
.end
