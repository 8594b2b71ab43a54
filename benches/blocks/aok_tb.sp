mvx_aok block testbench
*-------------------------------------------------------------------------------
* aok_tb.sp  supply monitor trips, slope threshold, start and currents
*-------------------------------------------------------------------------------
.include ../../cells/mvx_aok.spice
.include ../../cells/mvx_ls.spice

.csparam vdda_v={vdd} vdd_v={vdd_dig}

* The macro's trtol. At the default of 7 the steps grew to 2 us, and the
* run stalled where a flag crossed a gate (sf_cold, ff_hot).
.options trtol=1

*------------------------------------------------------------------ supplies
* VDD comes up first. VDDA ramps from 0 V at 10 mV/us with the monitor
* released, then sweeps 2.6 to 3.1 V and back at 0.4 mV/us for the trips.
* From 3.0 V it then rises 0.625 V on a ramp that speeds up by 5 mV/us each
* ms, holds, and falls the same way, which finds the slope threshold in
* each direction. A 200 mV dip at 0.5 V/us follows, then a restart and
* power-down at the corner's VDDA.
vddd   vddd   0      pwl(0 0  1u 0  2u {vdd_dig})
vbase  base   0      pwl(0 0  5u 0  265u 2.6  1515u 3.1  1600u 3.1  2850u 2.6  2890u 3.0
+                            4290u 3.0  4290.4u 2.8  4290.8u 3.0  4300u 3.0  4310u {vdd}
+                            4660u {vdd}  4670u 0)
bvdda  vdda   0      v = v(base) + 2.5e6*pow(min(max(time-3090e-6, 0), 500e-6), 2)
+                            - 2.5e6*pow(min(max(time-3690e-6, 0), 500e-6), 2)
vsa    vdda   vcell  0
vsd    vddd   dcell  0

*------------------------------------------------------------------ release
* RELEASE from a VDD driver through the level shifter, as mvx_analog does,
* with VDDOK_H following VDDA
vrel   reld   0      pwl(0 0  10u 0  10.01u {vdd_dig}  4400u {vdd_dig}  4400.01u 0
+                            4450u 0  4450.01u {vdd_dig}  4600u {vdd_dig}  4600.01u 0)
xrrel  reld   rel    0  rppd w=0.5u l=3.6u
bok    okd    0      v = v(vdda)
xrok   okd    ok     0  rhigh w=0.5u l=3.5u
xls    vddd   vdda   0  rel  rel_h  relb_h  ok  mvx_ls

*------------------------------------------------------------------ reference stand-in
* RUN_H from a small inverter on VDDA, 5 us after each release as the
* reference's start-up gives it. IB sinks 20 nA through two fingers of a
* 10 nA line, as mvx_ref's xna does. The trips do not depend on it.
vrunc  runc   0      pwl(0 0  15u 0  15.01u 1  4400u 1  4400.01u 0  4455u 0  4455.01u 1
+                            4600u 1  4600.01u 0)
brunb  runbd  0      v = v(vdda) * (1 - v(runc))
xrrun  runbd  runb   0  rhigh w=0.5u l=7.35u
xrunp  run_h  runb   vdda   vdda  sg13_hv_pmos w=0.5u l=0.5u
xrunn  run_h  runb   0      0     sg13_hv_nmos w=0.5u l=0.5u
iref   0      nref   pwl(0 0  15u 0  16u 10n  4400u 10n  4401u 0  4455u 0  4456u 10n
+                            4600u 10n  4601u 0)
xnref  nref   nref   0      0     sg13_hv_nmos w=1u l=10u
xnib   ib     nref   0      0     sg13_hv_nmos w=2u l=10u ng=2

xdut   dcell  vcell  0  rel_h  relb_h  run_h  ib  aok  mvx_aok

*------------------------------------------------------------------ load
* one standard-cell input and 3 fF of wire
xlp    lo     aok    vddd   vddd  sg13_lv_pmos w=1.12u l=0.13u
xln    lo     aok    0      0     sg13_lv_nmos w=0.74u l=0.13u
xcw    aok    0      cap_cmim w=1.4u l=1.4u

.save v(aok) v(vdda) v(rel_h) v(run_h) i(vsa)

.control
set num_threads=1
let vhalf = vdd_v/2

* Point budget, about three times a clean run's points: a run that
* spends it ends early and fails here, naming the time reached
stop after 30000
tran 0.1u 4700u 0 2u
let tran_end_us = 1e6 * time[length(time) - 1]
if tran_end_us < 4699.999
  echo "error: point budget spent at $&tran_end_us us of 4700 us"
  quit 1
end

* ramp from 0 V, trips on the slow sweep
meas tran aok_ramp   max v(aok)     from=2u    to=264u
meas tran rise_trip  find v(vdda) when v(aok)=$&vhalf rise=1 from=265u  to=1600u
meas tran fall_trip  find v(vdda) when v(aok)=$&vhalf fall=1 from=1600u to=2850u
meas tran idda_rel   avg i(vsa)     from=3040u to=3085u
meas tran aok_hold   min v(aok)     from=3040u to=3085u

* accelerating ramps, rate 5 mV/us per ms from their start
meas tran aok_hold2  min v(aok)     from=3640u to=3685u
meas tran aok_hold3  min v(aok)     from=4240u to=4285u

* dip, restart at the corner's VDDA, power-down
meas tran aok_dip    min v(aok)     from=4290u to=4292u
meas tran t_ok       when v(aok)=$&vhalf rise=1 from=4450u to=4600u
meas tran idda_pd    avg i(vsa)     from=4620u to=4650u
meas tran aok_pd     max v(aok)     from=4605u to=4700u

* A slope or dip edge is timed only where OK was high before it, so that
* an OK still low from the step before leaves the trips' figures standing
if aok_hold > vhalf
  meas tran t_slope_r  when v(aok)=$&vhalf fall=1 from=3090u to=3590u
  let slope_rise_mv_per_us = 5e-3*(t_slope_r*1e6 - 3090)
  print slope_rise_mv_per_us
else
  echo "note: OK low before the rising ramp, its slope threshold not timed"
end
if aok_hold2 > vhalf
  meas tran t_slope_f  when v(aok)=$&vhalf fall=1 from=3690u to=4190u
  let slope_fall_mv_per_us = 5e-3*(t_slope_f*1e6 - 3690)
  print slope_fall_mv_per_us
else
  echo "note: OK low before the falling ramp, its slope threshold not timed"
end
if aok_hold3 > vhalf
  meas tran t_dip      when v(aok)=$&vhalf fall=1 from=4290u to=4295u
  let dip_us = t_dip*1e6 - 4290
  print dip_us
else
  echo "note: OK low before the dip, its catch not timed"
end

let rising_trip_v        = rise_trip
let falling_trip_v       = fall_trip
let hysteresis_mv        = (rise_trip - fall_trip)*1e3
let start_us             = t_ok*1e6 - 4450
compose low_a values aok_ramp aok_dip aok_pd
let aok_low_mv           = vecmax(low_a)*1e3
compose high_a values aok_hold aok_hold2 aok_hold3
let aok_high_v           = vecmin(high_a)
let idda_rel_ua          = abs(idda_rel)*1e6
let idda_pd_na           = abs(idda_pd)*1e9
print rising_trip_v falling_trip_v hysteresis_mv
print start_us
print aok_low_mv aok_high_v idda_rel_ua idda_pd_na
.endc
.end
