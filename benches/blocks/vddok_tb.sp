mvx_vddok block testbench
*-------------------------------------------------------------------------------
* vddok_tb.sp  VDD detector thresholds, current, power-up and release
*-------------------------------------------------------------------------------
.include ../../cells/mvx_vddok.spice
.include ../../cells/mvx_ls.spice

.csparam vdda_v={vdd} vdd_v={vdd_dig}

* supplies
* VDDA comes up with VDD off, VDD then ramps slowly up and down for the
* thresholds, steps for the response times, and stays up while VDDA is
* cycled once more. The same ramp and steps follow with RELEASE high.
vdda   vdda   0      pwl(0 0  100u {vdd}  89m {vdd}  89.01m 0  89.5m 0  89.6m {vdd})
vddd   vddd   0      pwl(0 0  2m 0  42m {vdd_dig}  44m {vdd_dig}  84m 0
+                            86m 0  86.001m {vdd_dig}  87m {vdd_dig}  87.001m 0
+                            88m 0  88.001m {vdd_dig}  92m {vdd_dig}  132m 0
+                            134m 0  134.001m {vdd_dig}  135m {vdd_dig}  135.001m 0)
vsense vdda   vcell  0

* RELEASE from a 1 kOhm VDD driver, which follows VDD down
vrel   reld   0      pwl(0 0  91m 0  91.001m {vdd_dig}  92m {vdd_dig}  132m 0
+                            134.1m 0  134.101m {vdd_dig}  135m {vdd_dig}  135.001m 0)
rrel   reld   rel    1k

xdut   vddd   vcell  0  rel_h  ok  mvx_vddok

* load, eight level shifters and 50 fF of wire
* The first one shifts RELEASE into REL_H, as in mvx_analog.
xls1   vddd   vdda   0  rel  rel_h  relb_h  ok  mvx_ls
xls2   vddd   vdda   0  0  o2  ob2  ok  mvx_ls
xls3   vddd   vdda   0  0  o3  ob3  ok  mvx_ls
xls4   vddd   vdda   0  0  o4  ob4  ok  mvx_ls
xls5   vddd   vdda   0  0  o5  ob5  ok  mvx_ls
xls6   vddd   vdda   0  0  o6  ob6  ok  mvx_ls
xls7   vddd   vdda   0  0  o7  ob7  ok  mvx_ls
xls8   vddd   vdda   0  0  o8  ob8  ok  mvx_ls
xcw    ok     0      cap_cmim w=5.77u l=5.77u
.save v(ok) v(vddd) v(vdda) v(rel_h) i(vsense)

.control
* Point budget, about three times a clean run's points (28601 at tt, make blocks on this release):
* a run that spends it ends early and fails here, naming the time reached
stop after 90000
tran 5u 136m 0 5u
let tran_end_us = 1e6 * time[length(time) - 1]
if tran_end_us < 135999.999
  echo "error: point budget spent at $&tran_end_us us of 136000 us"
  quit 1
end

* VDD off while VDDA rises
meas tran ok_off   max v(ok)  from=0 to=2m
meas tran i_off1   avg i(vsense) from=1.5m to=2m

* thresholds on 40 ms ramps
meas tran thr_up   find v(vddd) when v(ok)='0.5*vdda_v' rise=1
meas tran thr_dn   find v(vddd) when v(ok)='0.5*vdda_v' fall=1
meas tran i_on     avg i(vsense) from=43m to=44m
meas tran i_off2   avg i(vsense) from=85m to=86m

* response to VDD steps
meas tran t_up     when v(ok)='0.5*vdda_v' rise=1 td=86m
meas tran t_dn     when v(ok)='0.5*vdda_v' fall=1 td=87m

* VDDA cycled with VDD up
meas tran ok_again find v(ok) at=90.5m

* released: threshold on the falling ramp, current, response to a VDD step
meas tran rel_on   find v(rel_h) at=91.5m
meas tran i_rel    avg i(vsense) from=91.5m to=92m
meas tran thr_rel  find v(vddd) when v(ok)='0.5*vdda_v' fall=1 td=91m
meas tran rel_off  find v(rel_h) at=133m
meas tran t_dn_rel when v(ok)='0.5*vdda_v' fall=1 td=135m

let threshold_v      = thr_up
let threshold_fall_v = thr_dn
let hysteresis_mv    = (thr_up - thr_dn)*1e3
let idda_off_na      = abs(i_off1)*1e9
let idda_on_na       = abs(i_on)*1e9
compose i_all values i_off1 i_on i_off2
let idda_na          = vecmax(abs(i_all))*1e9
let ok_off_mv        = ok_off*1e3
let t_on_us          = (t_up - 86.0005m)*1e6
let t_off_us         = (t_dn - 87.0005m)*1e6
let ok_restart_v     = ok_again
let rel_h_on_v       = rel_on
let rel_h_off_mv     = rel_off*1e3
let threshold_rel_v  = thr_rel
let rel_margin_mv    = (thr_up - thr_rel)*1e3
let idda_rel_na      = abs(i_rel)*1e9
let t_off_rel_us     = (t_dn_rel - 135.0005m)*1e6
print threshold_v threshold_fall_v hysteresis_mv idda_off_na idda_on_na idda_na ok_off_mv t_on_us t_off_us ok_restart_v
print rel_h_on_v rel_h_off_mv threshold_rel_v rel_margin_mv idda_rel_na t_off_rel_us
.endc
.end
