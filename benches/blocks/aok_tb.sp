mvx_aok block testbench
*-------------------------------------------------------------------------------
* aok_tb.sp  analog-OK thresholds, response, supply cases and currents
*-------------------------------------------------------------------------------
.include ../../cells/mvx_aok.spice
.include ../../cells/mvx_ls.spice

.param ib_na=20
.csparam vdda_v={vdd} vdd_v={vdd_dig} ib_sink_na={ib_na}

*------------------------------------------------------------------ supplies
* VDD comes up first, then VDDA. After the first reading VDDA falls slowly
* to 1.9 V and back for the thresholds, then steps to 2.0 V and back for
* the response. VDD is switched off twice, once in power-down and once
* while AOK is high, and VDDA last of all.
vddd   vddd   0      pwl(0 0  1u 0  2u {vdd_dig}  3400u {vdd_dig}  3401u 0  3430u 0
+                            3431u {vdd_dig}  3470u {vdd_dig}  3471u 0  3500u 0  3501u {vdd_dig})
vdda   vdda   0      pwl(0 0  10u 0  20u {vdd}  100u {vdd}  1600u 1.9  1700u 1.9  3200u {vdd}
+                            3300u {vdd}  3301u 2.0  3320u 2.0  3321u {vdd}  3510u {vdd}  3520u 0)
vsa    vdda   vcell  0
vsd    vddd   dcell  0

*------------------------------------------------------------------ release
* RELEASE from a VDD driver through the level shifter, as mvx_analog does.
* VDDOK_H follows VDDA while VDD is present. At the second VDD loss it
* falls 5 us late, about as the VDD detector's released path does.
vrel   reld   0      pwl(0 0  40u 0  40.01u {vdd_dig}  3350u {vdd_dig}  3350.01u 0
+                            3440u 0  3440.01u {vdd_dig}  3505u {vdd_dig}  3505.01u 0)
xrrel  reld   rel    0  rppd w=0.5u l=3.6u
vokc   okc    0      pwl(0 0  22u 0  22.01u 1  3395u 1  3395.01u 0  3432u 0  3432.01u 1
+                            3476u 1  3476.01u 0)
bok    okd    0      v = v(vdda) * v(okc)
xrok   okd    ok     0  rhigh w=0.5u l=3.5u
xls    vddd   vdda   0  rel  rel_h  relb_h  ok  mvx_ls

*------------------------------------------------------------------ reference stand-in
* RUN_H from a small inverter on VDDA, and the IB sink as an NMOS mirror of
* 1 um by 10 um fingers that carries current only while the reference runs
vrunc  runc   0      pwl(0 0  60u 0  60.01u 1  3340u 1  3340.01u 0  3450u 0  3450.01u 1
+                            3505u 1  3505.01u 0)
brunb  runbd  0      v = v(vdda) * (1 - v(runc))
xrrun  runbd  runb   0  rhigh w=0.5u l=7.35u
xrunp  run_h  runb   vdda   vdda  sg13_hv_pmos w=0.5u l=0.5u
xrunn  run_h  runb   0      0     sg13_hv_nmos w=0.5u l=0.5u
iref   0      nref   pwl(0 0  50u 0  51u {ib_na*1e-9}  3341u {ib_na*1e-9}  3342u 0
+                            3445u 0  3446u {ib_na*1e-9}  3505u {ib_na*1e-9}  3506u 0)
xnref  nref   nref   0      0     sg13_hv_nmos w=2u l=10u ng=2
xnib   ib     nref   0      0     sg13_hv_nmos w=2u l=10u ng=2

xdut   dcell  vcell  0  rel_h  relb_h  run_h  ib  aok  mvx_aok

*------------------------------------------------------------------ load
* one standard-cell input and 3 fF of wire
xlp    lo     aok    vddd   vddd  sg13_lv_pmos w=1.12u l=0.13u
xln    lo     aok    0      0     sg13_lv_nmos w=0.74u l=0.13u
xcw    aok    0      cap_cmim w=1.4u l=1.4u

.save v(aok) v(vdda) v(vddd) v(run_h) v(rel_h) i(vsa) i(vsd)

.control
set num_threads=1
let vhalf = vdd_v/2
let rhalf = vdda_v/2

* the same run at the fresh threshold and after the dose shift
let pass = 0
while pass < 2
  if pass = 1
    alterparam sg13g2_hv_pmos_vfbo = 0.7201
    reset
  end
  * Point budget, about three times a clean run's points (4957 at tt,
  * signoff sim of benches/blocks.toml on this release):
  * a run that spends it ends early and fails here, naming the time reached
  stop after 20000
  tran 0.1u 3540u 0 1u
  let tran_end_us = 1e6 * time[length(time) - 1]
  if tran_end_us < 3539.999
    echo "error: point budget spent at $&tran_end_us us of 3540 us"
    quit 1
  end

  * VDD up, VDDA off or ramping, power-down
  meas tran aok_up     max v(aok)     from=3u    to=40u
  meas tran idd_noa    avg i(vsd)     from=5u    to=10u
  meas tran idda_pd    avg i(vsa)     from=35u   to=40u
  meas tran idd_pd     avg i(vsd)     from=35u   to=40u

  * released while the reference starts, RUN_H still low
  meas tran aok_start  max v(aok)     from=40u   to=59.9u
  meas tran idda_st1   avg i(vsa)     from=45u   to=50u
  meas tran idda_st2   avg i(vsa)     from=55u   to=60u

  * RUN_H rising, then the released currents with AOK high
  meas tran t_r1       when v(run_h)=$&rhalf   rise=1 from=59u
  meas tran t_a1       when v(aok)=$&vhalf     rise=1 from=59u
  meas tran idda_rel   avg i(vsa)     from=80u   to=100u
  meas tran idd_rel    avg i(vsd)     from=80u   to=100u
  meas tran aok_rel    find v(aok)    at=99u

  * thresholds on the slow ramps
  meas tran thr_fall   find v(vdda) when v(aok)=$&vhalf fall=1 from=100u
  meas tran thr_rise   find v(vdda) when v(aok)=$&vhalf rise=1 from=1600u
  meas tran idda_rel_n avg i(vsa)     from=1620u to=1680u

  * response to the VDDA steps, counted from the threshold crossings
  meas tran t_vf       when v(vdda)=$&thr_fall fall=1 from=3299u
  meas tran t_af       when v(aok)=$&vhalf     fall=1 from=3299u
  meas tran t_vr       when v(vdda)=$&thr_rise rise=1 from=3319u
  meas tran t_ar       when v(aok)=$&vhalf     rise=1 from=3319u

  * RUN_H falling
  meas tran t_r2       when v(run_h)=$&rhalf   fall=1 from=3339u
  meas tran t_a2       when v(aok)=$&vhalf     fall=1 from=3339u

  * power-down after the reading
  meas tran idda_pd2   avg i(vsa)     from=3370u to=3390u
  meas tran idd_pd2    avg i(vsd)     from=3370u to=3390u
  meas tran aok_pd     max v(aok)     from=3355u to=3400u

  * VDD off in power-down, then while AOK is high
  meas tran aok_hi2    find v(aok)    at=3469u
  meas tran idd_off1   avg i(vsd)     from=3410u to=3430u
  meas tran aok_off1   max v(aok)     from=3410u to=3430u
  meas tran idd_off2   avg i(vsd)     from=3472u to=3476u
  meas tran idda_off2  avg i(vsa)     from=3472u to=3476u
  meas tran idd_off3   avg i(vsd)     from=3480u to=3500u
  meas tran aok_off2   max v(aok)     from=3480u to=3500u

  * VDDA falling to 0 and off with VDD up
  meas tran aok_noa    max v(aok)     from=3522u to=3540u
  meas tran idd_noa2   avg i(vsd)     from=3530u to=3540u

  let threshold_rise_v = thr_rise
  let threshold_fall_v = thr_fall
  let hysteresis_mv    = (thr_rise - thr_fall)*1e3
  let t_run_on_us      = (t_a1 - t_r1)*1e6
  let t_run_off_us     = (t_a2 - t_r2)*1e6
  let t_vdda_off_us    = (t_af - t_vf)*1e6
  let t_vdda_on_us     = (t_ar - t_vr)*1e6
  compose pd_a values idda_pd idda_pd2
  let idda_pd_na       = vecmax(abs(pd_a))*1e9
  compose pd_d values idd_pd idd_pd2 idd_noa idd_noa2
  let idd_pd_na        = vecmax(abs(pd_d))*1e9
  compose rel_a values idda_rel idda_rel_n idda_st1 idda_st2
  let idda_rel_na      = vecmax(abs(rel_a))*1e9
  let idd_rel_na       = abs(idd_rel)*1e9
  compose off_d values idd_off1 idd_off2 idd_off3
  let idd_vdd_off_na   = vecmax(abs(off_d))*1e9
  let idda_vdd_off_na  = abs(idda_off2)*1e9
  compose low_a values aok_up aok_start aok_pd aok_noa
  let aok_low_mv       = vecmax(low_a)*1e3
  compose off_a values aok_off1 aok_off2
  let aok_vdd_off_mv   = vecmax(off_a)*1e3
  compose high_a values aok_rel aok_hi2
  let aok_high_v       = vecmin(high_a)
  let ib_na_used       = ib_sink_na

  if pass = 0
    print threshold_rise_v threshold_fall_v hysteresis_mv
    print t_run_on_us t_run_off_us t_vdda_on_us t_vdda_off_us
    print idda_pd_na idd_pd_na idda_rel_na idd_rel_na idd_vdd_off_na idda_vdd_off_na
    print aok_low_mv aok_vdd_off_mv aok_high_v ib_na_used
  else
    let threshold_rise_dosed_v = threshold_rise_v
    let threshold_fall_dosed_v = threshold_fall_v
    let hysteresis_dosed_mv    = hysteresis_mv
    let t_run_on_dosed_us      = t_run_on_us
    let t_run_off_dosed_us     = t_run_off_us
    let t_vdda_on_dosed_us     = t_vdda_on_us
    let t_vdda_off_dosed_us    = t_vdda_off_us
    let aok_high_dosed_v       = aok_high_v
    let aok_low_dosed_mv       = aok_low_mv
    let idda_pd_dosed_na       = idda_pd_na
    let idda_rel_dosed_na      = idda_rel_na
    print threshold_rise_dosed_v threshold_fall_dosed_v hysteresis_dosed_mv
    print t_run_on_dosed_us t_run_off_dosed_us t_vdda_on_dosed_us t_vdda_off_dosed_us
    print aok_high_dosed_v aok_low_dosed_mv idda_pd_dosed_na idda_rel_dosed_na
  end
  let pass = pass + 1
end
.endc
.end
