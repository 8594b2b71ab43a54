*----------------------------------------------------------------------
* mvx_ref.spice  self-biased self-cascode reference, sink and trim
*----------------------------------------------------------------------
* Works with the PMOS units of mvx_array (X, GC, GP, DP, DR). The PTAT
* pair sets VDDA - X, the self-cascode turns it into I1 = 2.69 IS of one
* unit, and I4 = I1/4 feeds the loop's NMOS mirror. The replica of M3
* brings 2 I4 out of the loop to the output diode DR. Output NMOS fingers
* are 1 um by 10 um, one finger carrying I4/9 (about 10 nA).
.subckt mvx_ref VDDA VSS REL_H RELB_H START_H STARTB_H
+ TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 TRIM_H4 TRIM_H5
+ X GC GP DP DR ISINK IB_PHIT IB_OTA IB_BUF

*------------------------------------------------------------------ loop mirror
* DP is the NMOS diode (9 fingers), GP takes 2 I4, GC takes 4 I4. Their
* ratio sets the PTAT pair's current ratio, so their mismatch led the
* error sigma. Fingers of 4 um by 10 um halve it.
xn4  DP   DP VSS VSS sg13_hv_nmos w=36u  l=10u ng=9      $ 360 um2, 0.37 mV of threshold sigma
xn3  GP   DP VSS VSS sg13_hv_nmos w=72u  l=10u ng=18     $ twice xn4
xn1  GC   DP VSS VSS sg13_hv_nmos w=144u l=10u ng=36     $ four times xn4

*------------------------------------------------------------------ output diode
xnr  DR   DR VSS VSS sg13_hv_nmos w=18u l=10u ng=18

*------------------------------------------------------------------ bias outputs
* Untrimmed, so a trim code never slows the amplifiers
xnp  IB_PHIT DR VSS VSS sg13_hv_nmos w=3u  l=10u ng=3
xno  IB_OTA  DR VSS VSS sg13_hv_nmos w=18u l=10u ng=18
xnb  IB_BUF  DR VSS VSS sg13_hv_nmos w=36u l=10u ng=36

*------------------------------------------------------------------ sink
* 1.54 IS of the sensor is 82 fingers: 50 fixed plus code 32
xk   sum  DR VSS VSS sg13_hv_nmos w=50u l=10u ng=50
xt0  t0   DR VSS VSS sg13_hv_nmos w=1u  l=10u ng=1
xt1  t1   DR VSS VSS sg13_hv_nmos w=2u  l=10u ng=2
xt2  t2   DR VSS VSS sg13_hv_nmos w=4u  l=10u ng=4
xt3  t3   DR VSS VSS sg13_hv_nmos w=8u  l=10u ng=8
xt4  t4   DR VSS VSS sg13_hv_nmos w=16u l=10u ng=16
xt5  t5   DR VSS VSS sg13_hv_nmos w=32u l=10u ng=32
* Trim switches, deep triode at a few mV
xs0  sum  TRIM_H0 t0 VSS sg13_hv_nmos w=1u l=0.5u
xs1  sum  TRIM_H1 t1 VSS sg13_hv_nmos w=1u l=0.5u
xs2  sum  TRIM_H2 t2 VSS sg13_hv_nmos w=2u l=0.5u
xs3  sum  TRIM_H3 t3 VSS sg13_hv_nmos w=4u l=0.5u
xs4  sum  TRIM_H4 t4 VSS sg13_hv_nmos w=8u l=0.5u
xs5  sum  TRIM_H5 t5 VSS sg13_hv_nmos w=16u l=0.5u
* Cascode holds sum near the diode's VGS, so the ratio ignores VDS
xkc  ISINK vcas sum VSS sg13_hv_nmos w=10u l=1u            $ holds the sink drains near the diode VGS

*------------------------------------------------------------------ cascode bias
* A small copy of the PTAT diode current into two stacked NMOS diodes
xcp  vcas GP   VDDA VDDA sg13_hv_pmos w=1u l=10u           $ a small copy, enough for a static cascode bias
xcd1 vcas vcas mid  VSS  sg13_hv_nmos w=1u l=10u           $ long, two VGS stack to about 1.3 V
xcd2 mid  mid  VSS  VSS  sg13_hv_nmos w=1u l=10u           $ as xcd1

*------------------------------------------------------------------ start-up
* Armed while REL_H is high. A long PMOS sources a kick of about 1.4 uA,
* the order of the loop's own supply current, which reaches DP only while
* the loop is near its zero state. Copies of M2 and M3 in series sense the
* loop, and their current, mirrored up 72 times, takes the kick to VSS
* once both carry about a quarter of their settled current. The loop then
* finishes on its own, and the kick diode leaks only picoamperes into DP.
* Because GC must conduct too, a loop stopped at GC gets the whole kick.
* The kick flows to VSS while released. START is not used here.
* The kick source is 50 um long in five devices, since the model stops at
* 10 um. Only the top one switches, so no node between them floats.
xsb1 kick1 RELB_H VDDA  VDDA sg13_hv_pmos w=1u l=10u       $ switch, and a fifth of the source's length
xsb2 kick2 VSS    kick1 VDDA sg13_hv_pmos w=1u l=10u       $ always on, five in series give 1.4 uA at full drive
xsb3 kick3 VSS    kick2 VDDA sg13_hv_pmos w=1u l=10u       $ as xsb2
xsb4 kick4 VSS    kick3 VDDA sg13_hv_pmos w=1u l=10u       $ as xsb2
xsb5 kick  VSS    kick4 VDDA sg13_hv_pmos w=1u l=10u       $ as xsb2
xsi  kick  kick   DP   VSS  sg13_hv_nmos w=0.5u l=2u       $ one-way path into DP, small, it carries the kick only
xsc  both  GC     VDDA VDDA sg13_hv_pmos w=2u   l=3.4u     $ unit length, as xss
xss  sense GP     both VDDA sg13_hv_pmos w=2u   l=3.4u     $ 0.43 of M3 at the unit length, about 80 nA settled
xsd  sense sense  VSS  VSS  sg13_hv_nmos w=1u   l=4u       $ narrow, a dense diode keeps xsn small
xsn  kick  sense  VSS  VSS  sg13_hv_nmos w=72u  l=4u       $ 72 xsd, equals the kick at a quarter of the settled sense current

*------------------------------------------------------------------ disable
* PMOS gate lines to VDDA and NMOS lines to VSS while released is low
xo1  GC   REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u      $ small, it only holds a gate line at a rail
xo2  GP   REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u      $ as xo1
xo3  DP   RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xo1
xo4  vcas RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xo1
xo5  DR   RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xo1
xo6  kick  RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u     $ as xo1
xo7  sense RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u     $ as xo1, or xsd keeps its last level through power-down
xo8  both  REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u     $ as xo1, the node between two off sense devices
.ends mvx_ref
