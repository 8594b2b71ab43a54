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
+ X GC GP DP DR ISINK IB_PHIT IB_OTA IB_BUF IB_AOK RUN_H

*------------------------------------------------------------------ loop mirror
* DP is the mirror's input, GP takes 2 I4, GC takes 4 I4. Their ratio
* sets the PTAT pair's current ratio, so their mismatch led the error
* sigma, and fingers of 4 um by 10 um halve it. That is 12 pF of gate,
* which I4 alone charged with a time constant near 5 us. A follower now
* drives the gate line NG with its own 0.5 uA, and DP sees only drains.
xn4  DP   NG  VSS  VSS sg13_hv_nmos w=36u  l=10u ng=9      $ 360 um2, 0.37 mV of threshold sigma
xn3  GP   NG  VSS  VSS sg13_hv_nmos w=72u  l=10u ng=18     $ twice xn4
xn1  GC   NG  VSS  VSS sg13_hv_nmos w=144u l=10u ng=36     $ four times xn4
xnf  VDDA DP  NG   VSS sg13_hv_nmos w=10u  l=1u            $ follower, small gate on DP
xnd  NG   NG  VSS  VSS sg13_hv_nmos w=80u  l=1u ng=8       $ sets the follower's current near 5 I4, outside the ratio
xcdp DP   VSS cap_cmim w=26u l=26u                         $ 1 pF, puts the DP integrator below the NG pole for the local loop's margin

*------------------------------------------------------------------ damping
* The loop overshoots its settled current as it takes off, and GP then
* relaxes slowly. 2 pF on GC slows the self-cascode's fall and halves the
* overshoot (scratch start-up runs at fs_hot, 1 to 4 pF).
xcgc VDDA GC  cap_cmim w=36u l=36u                         $ 2 pF

*------------------------------------------------------------------ output diode
xnr  DR   DR VSS VSS sg13_hv_nmos w=18u l=10u ng=18

*------------------------------------------------------------------ bias outputs
* Untrimmed, so a trim code never slows the amplifiers
xnp  IB_PHIT DR VSS VSS sg13_hv_nmos w=3u  l=10u ng=3
xno  IB_OTA  DR VSS VSS sg13_hv_nmos w=18u l=10u ng=18
xnb  IB_BUF  DR VSS VSS sg13_hv_nmos w=36u l=10u ng=36
xna  IB_AOK  DR VSS VSS sg13_hv_nmos w=2u  l=10u ng=2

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
* the order of the loop's own supply current, into DP. Copies of M2 and
* M3 in series sense the loop, and their current, mirrored up twelve times,
* pulls KS down against a 0.2 uA source once both carry about a quarter
* of their settled current. RUN_H then rises and switches the kick off,
* and the loop finishes on its own. Because GC must conduct too, a loop
* stopped at GC gets the whole kick. Should the loop collapse, KS rises
* again and the kick returns. START is not used here.
* KS waits at VDDA in power-down, so RUN_H stays low through the release
* and rises once. While RUN_H is high a second mirror leg of three times
* the first holds KS down too, so the sense current must fall to a quarter
* of its trip level, about a sixteenth of its settled value, before the
* kick returns. Without it the dip that follows the kick switched the kick
* back on for a few us. The sense mirror is drawn at 1 um length, since
* its gate node discharges through xsd alone once the loop stops, and at
* 4 um it held the kick off for 6 us after GC was pulled up.
* The kick source is 50 um long in five devices, since the model stops at
* 10 um. Only the top two switch, so no node between them floats.
xsb1 kick1 RELB_H VDDA  VDDA sg13_hv_pmos w=1u l=10u       $ switch, and a fifth of the source's length
xsb2 kick2 RUN_H  kick1 VDDA sg13_hv_pmos w=1u l=10u       $ switch, off once the loop runs
xsb3 kick3 VSS    kick2 VDDA sg13_hv_pmos w=1u l=10u       $ always on, five in series give 1.4 uA at full drive
xsb4 kick4 VSS    kick3 VDDA sg13_hv_pmos w=1u l=10u       $ as xsb3
xsb5 kick  VSS    kick4 VDDA sg13_hv_pmos w=1u l=10u       $ as xsb3
xsi  kick  kick   DP   VSS  sg13_hv_nmos w=0.5u l=2u       $ one-way path into DP, small, it carries the kick only
* The release edge couples into the nodes below each switch, which only
* drains hold. 24 fF keeps each within its rails (failure notes).
xck1 VDDA  kick1  cap_cmim w=4u l=4u
xck2 VDDA  kick2  cap_cmim w=4u l=4u
xcs1 VDDA  ks1    cap_cmim w=4u l=4u
xcr1 VDDA  run1   cap_cmim w=4u l=4u
* A kick node left floating leaks into DP for tens of us through xsi
xsk  kick  RUN_H  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u     $ small, it only holds the node at VSS

* Comparator source, a longer and narrower chain
xkb1 ks1   RELB_H VDDA  VDDA sg13_hv_pmos w=0.3u l=10u     $ switch
xkb2 ks2   VSS    ks1   VDDA sg13_hv_pmos w=0.3u l=10u     $ about 0.2 uA in eight
xkb3 ks3   VSS    ks2   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xkb4 ks4   VSS    ks3   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xkb5 ks5   VSS    ks4   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xkb6 ks6   VSS    ks5   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xkb7 ks7   VSS    ks6   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xkb8 KS    VSS    ks7   VDDA sg13_hv_pmos w=0.3u l=10u     $ as xkb2
xcks KS    VSS    cap_cmim w=8u l=8u                       $ 100 fF, so KS takes hundreds of ns to cross

* Sense, copies of M2 and M3 in series
xsc  both  GC     VDDA VDDA sg13_hv_pmos w=2u   l=3.4u     $ unit length, as xss
xss  sense GP     both VDDA sg13_hv_pmos w=2u   l=3.4u     $ 0.43 of M3 at the unit length, about 80 nA settled
xsd  sense sense  VSS  VSS  sg13_hv_nmos w=0.25u l=1u      $ short and narrow, a dense diode and little gate on sense
xsn  KS    sense  VSS  VSS  sg13_hv_nmos w=3u   l=1u       $ twelve xsd, equals the comparator source near a quarter of the settled sense current
xsh  KS    sense  hys  VSS  sg13_hv_nmos w=9u   l=1u       $ hysteresis leg, three times xsn
xhs  hys   RUN_H  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u     $ switch, deep triode at the source's 0.2 uA

* RUN_H = not KS and released. Long devices and 100 fF give edges of
* hundreds of ns, since a node that snaps within one time step stalls the
* simulator (design failure notes).
xrp1 run1  RELB_H VDDA  VDDA sg13_hv_pmos w=0.5u l=10u     $ series PMOS of the NOR, long and narrow for a slow edge and a few nA
xrp2 RUN_H KS     run1  VDDA sg13_hv_pmos w=0.5u l=10u     $ as xrp1, trips where KS falls about a VTP below VDDA
xrn1 RUN_H KS     VSS   VSS  sg13_hv_nmos w=0.5u l=10u     $ as xrp1, alone it holds RUN_H low while KS is high
xrn2 RUN_H RELB_H VSS   VSS  sg13_hv_nmos w=0.5u l=10u     $ as xrn1, holds RUN_H low in power-down
xcrn RUN_H VSS    cap_cmim w=8u l=8u                       $ 100 fF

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
xo9  NG   RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xo1
xo10 KS   REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u      $ as xo1, KS high keeps RUN_H low as the release comes
.ends mvx_ref
