mvx_sw block testbench
*-------------------------------------------------------------------------------
* sw_tb.sp  source drop, start hold, power-down grounding, D leakage
*-------------------------------------------------------------------------------
.include ../../cells/mvx_sw.spice

.csparam vdda_v={vdd}

* supply, with the cell's own VDDA current sensed
vdda   vdda   0      pwl(0 0  10u {vdd})
vsense vdda   vcell  0

* controls from level shifters, about 20 kOhm source resistance, 10 ns edges
vrel   reld   0      pwl(0 0  20u 0  20.01u {vdd}  36u {vdd}  36.01u 0)
vrelb  relbd  0      pwl(0 0  10u {vdd}  20u {vdd}  20.01u 0  36u 0  36.01u {vdd})
vst    std    0      pwl(0 0  21u 0  21.01u {vdd}  22u {vdd}  22.01u 0
+                            32u 0  32.01u {vdd}  33u {vdd}  33.01u 0)
vstb   stbd   0      pwl(0 0  10u {vdd}  21u {vdd}  21.01u 0  22u 0  22.01u {vdd}
+                            32u {vdd}  32.01u 0  33u 0  33.01u {vdd})
xrrel  reld   rel    0  rhigh w=0.5u l=7.35u
xrrelb relbd  relb   0  rhigh w=0.5u l=7.35u
xrst   std    st     0  rhigh w=0.5u l=7.35u
xrstb  stbd   stb    0  rhigh w=0.5u l=7.35u

xdut   vcell  0  rel  relb  st  stb  s  dcell  g  mvx_sw

* sensor current out of the S pin, leakage into the D pin
vms    s      sm     0
vmd    d      dcell  0

* sensor stand-in in its own well, 250 um2 of gate and 0.2 pF of wire and buffer input
xsens  d      g      sm     sm sg13_hv_pmos w=25u l=10u
xcg    g      0      cap_cmim w=11.5u l=11.5u

* loop amplifier input on D, about 160 um2 of gate
xota   0      d      0      0  sg13_hv_nmos w=16u l=10u

* drain sink, an NMOS mirror of a 0.8 uA test current, off in power-down
isnk   vdda   sref   pwl(0 0  20u 0  20.1u 0.8u  36u 0.8u  36.1u 0)
xsnk1  sref   sref   0  0  sg13_hv_nmos w=2u l=4u
xsnk2  d      sref   0  0  sg13_hv_nmos w=2u l=4u

* amplifier stand-in, a stepped source behind 1 MOhm
* With the gate at S it sinks 2 uA during the first START and sources 2 uA
* during the second. Between the two it pulls the gate low again.
vamp   ampd   0      pwl(0 0  20u 0  20.01u {vdd-2}  22u {vdd-2}  22.01u {vdd-1.3}
+                            30u {vdd-1.3}  30.01u 0.5  32u 0.5  32.01u {vdd+2}  33u {vdd+2}  33.01u {vdd-1.3}
+                            36u {vdd-1.3}  36.01u 0)
xramp  ampd   g      0  rhigh w=0.5u l=368u

* neighbour leakage in power-down, 10 nA into each sensor terminal
ileaks vdda   s      pwl(0 10n  19.9u 10n  20u 0  36u 0  36.1u 10n)
ileakd vdda   d      pwl(0 10n  19.9u 10n  20u 0  36u 0  36.1u 10n)
ileakg vdda   g      pwl(0 10n  19.9u 10n  20u 0  36u 0  36.1u 10n)
.save v(s) v(d) v(g) v(rel) v(relb) v(st) v(stb) i(vsense) i(vmd) i(vms)

.control
* Point budget, about three times a clean run's points (22777 at tt, make blocks on this release):
* a run that spends it ends early and fails here, naming the time reached
stop after 70000
tran 2n 45u
let tran_end_us = 1e6 * time[length(time) - 1]
if tran_end_us < 44.999
  echo "error: point budget spent at $&tran_end_us us of 45 us"
  quit 1
end
let vsg = v(s)-v(g)

* power-down windows, fresh and after a read
meas tran s_max1   max v(s)  from=12u to=19u
meas tran d_max1   max v(d)  from=12u to=19u
meas tran g_max1   max v(g)  from=12u to=19u
meas tran s_max2   max v(s)  from=40u to=45u
meas tran d_max2   max v(d)  from=40u to=45u
meas tran g_max2   max v(g)  from=40u to=45u
meas tran s_min1   min v(s)  from=12u to=19u
meas tran d_min1   min v(d)  from=12u to=19u
meas tran g_min1   min v(g)  from=12u to=19u
meas tran s_min2   min v(s)  from=40u to=45u
meas tran d_min2   min v(d)  from=40u to=45u
meas tran g_min2   min v(g)  from=40u to=45u
meas tran i_pd1    avg i(vsense) from=12u to=19u
meas tran i_pd2    avg i(vsense) from=40u to=45u

* gate hold during START, sinking then sourcing amplifier
meas tran t_st1    when v(stb)='0.5*vdda_v' fall=1 td=20.5u
meas tran t_g1     when vsg=0.02 fall=1 td=20.5u
meas tran off1     find vsg at=21.95u
meas tran t_st2    when v(stb)='0.5*vdda_v' fall=1 td=31.5u
meas tran t_g2     when vsg=0.02 fall=1 td=31.5u
meas tran off2     find vsg at=32.95u

* source drop and D leakage while reading, D undershoot at release
meas tran v_s      avg v(s)      from=28u to=30u
meas tran i_sens   avg i(vms)    from=28u to=30u
meas tran i_dpin   avg i(vmd)    from=28u to=30u
meas tran d_low    min v(d)      from=19u to=40u

compose v_pd values s_max1 d_max1 g_max1 s_max2 d_max2 g_max2 s_min1 d_min1 g_min1 s_min2 d_min2 g_min2
let pd_max_mv     = vecmax(abs(v_pd))*1e3
compose i_pd values i_pd1 i_pd2
let idda_pd_na    = vecmax(abs(i_pd))*1e9
compose t_g values t_g1-t_st1 t_g2-t_st2
let t_gate_ns     = vecmax(t_g)*1e9
compose v_off values off1 off2
let gate_start_mv = vecmax(abs(v_off))*1e3
let drop_mv       = (vdda_v - v_s)*0.8e-6/i_sens*1e3
let i_sensor_ua   = i_sens*1e6
let leak_d_na     = abs(i_dpin)*1e9
let d_under_mv    = -d_low*1e3
print drop_mv i_sensor_ua gate_start_mv t_gate_ns pd_max_mv idda_pd_na leak_d_na d_under_mv
.endc
.end
