mvx_ls block testbench
*-------------------------------------------------------------------------------
* ls_tb.sp  level shifter edges, static current, power-down force
*-------------------------------------------------------------------------------
.include ../../cells/mvx_ls.spice

.csparam vdda_v={vdd} vdd_v={vdd_dig}

* supplies
* VDDA comes up first with VDD off, and VDD goes off again at 50 us while
* the latch holds OUT high.
vdda   vdda   0      pwl(0 0  10u {vdd})
vddd   vddd   0      pwl(0 0  20u 0  22u {vdd_dig}  50u {vdd_dig}  51u 0)
vsense vdda   vcell  0

* logic input from a VDD cell, about 2 kOhm and 1 ns edges
vin    ind    0      pwl(0 0  26u 0  26.001u {vdd_dig}  35u {vdd_dig}  35.001u 0
+                            40u 0  40.001u {vdd_dig}  50u {vdd_dig}  51u 0)
xrin   ind    in     0  rppd w=0.5u l=3.6u

* detector output, about 10 kOhm and 10 ns edges
vok    okd    0      pwl(0 0  30u 0  30.01u {vdd}  55u {vdd}  55.01u 0)
xrok   okd    ok     0  rhigh w=0.5u l=3.5u

xdut   vddd   vcell  0  in  out  outb  ok  mvx_ls

* next stage on each output, about 80 fF of gate and 20 fF of wire
xlp1   lo1    out    vdda  vdda  sg13_hv_pmos w=10u l=1u
xln1   lo1    out    0     0     sg13_hv_nmos w=6u  l=1u
xcw1   out    0      cap_cmim w=3.65u l=3.65u
xlp2   lo2    outb   vdda  vdda  sg13_hv_pmos w=10u l=1u
xln2   lo2    outb   0     0     sg13_hv_nmos w=6u  l=1u
xcw2   outb   0      cap_cmim w=3.65u l=3.65u
.save v(in) v(out) v(outb) v(ok) i(vsense)

.control
* Point budget, about three times a clean run's points (62395 at tt, make blocks on this release):
* a run that spends it ends early and fails here, naming the time reached
stop after 200000
tran 1n 62u
let tran_end_us = 1e6 * time[length(time) - 1]
if tran_end_us < 61.999
  echo "error: point budget spent at $&tran_end_us us of 62 us"
  quit 1
end

* edges, IN at half VDD to OUT at 90 % or 10 % of VDDA
meas tran t_in_up   when v(in)='0.5*vdd_v'    rise=1 td=39u
meas tran t_out_up  when v(out)='0.9*vdda_v'  rise=1 td=39u
meas tran t_in_dn   when v(in)='0.5*vdd_v'    fall=1 td=34u
meas tran t_out_dn  when v(out)='0.1*vdda_v'  fall=1 td=34u
meas tran t_ok_up   when v(ok)='0.5*vdda_v'   rise=1 td=29u
meas tran t_rel_up  when v(out)='0.9*vdda_v'  rise=1 td=29u
meas tran t_ok_dn   when v(ok)='0.5*vdda_v'   fall=1 td=54u
meas tran t_frc_dn  when v(out)='0.1*vdda_v'  fall=1 td=54u

* static VDDA current in each held state
meas tran i_up_off  avg i(vsense) from=15u to=20u
meas tran i_force   avg i(vsense) from=28u to=30u
meas tran i_high    avg i(vsense) from=33u to=35u
meas tran i_low     avg i(vsense) from=38u to=40u
meas tran i_vddoff  avg i(vsense) from=58u to=60u

* power-down state with VDD off
meas tran out_up    max v(out)  from=12u to=20u
meas tran out_held  find v(out) at=54.9u
meas tran out_off   max v(out)  from=58u to=62u
meas tran outb_off  min v(outb) from=58u to=62u

let t_rise_ns       = (t_out_up - t_in_up)*1e9
let t_fall_ns       = (t_out_dn - t_in_dn)*1e9
let t_release_ns    = (t_rel_up - t_ok_up)*1e9
let t_force_ns      = (t_frc_dn - t_ok_dn)*1e9
compose i_held values i_up_off i_force i_high i_low i_vddoff
let idda_static_na  = vecmax(abs(i_held))*1e9
let held_out_v      = out_held
compose v_pd values out_up out_off
let pd_out_mv       = vecmax(v_pd)*1e3
let pd_outb_drop_mv = (vdda_v - outb_off)*1e3
print t_rise_ns t_fall_ns t_release_ns t_force_ns idda_static_na held_out_v pd_out_mv pd_outb_drop_mv
.endc
.end
