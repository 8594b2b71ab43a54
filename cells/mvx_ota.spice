*----------------------------------------------------------------------
* mvx_ota.spice  two-stage Miller OTA, folded NMOS pair
*----------------------------------------------------------------------
* OUT rises with INP. IB is the diode of a PMOS mirror and must be fed
* by a current sink (0.2 uA for the loop, 0.4 uA for the buffer).
.subckt mvx_ota VDDA VSS INP INN OUT IB REL_H RELB_H HOLD_H

*------------------------------------------------------------------ bias
* Every PMOS mirror device is two 10 um units in series. In strong
* inversion a source's offset at the input falls only with its length.
xpb1 ib1  IB   VDDA VDDA sg13_hv_pmos w=4u l=10u          $ 20 um long, strong inversion at 0.2 uA for mirror accuracy
xpb2 IB   IB   ib1  VDDA sg13_hv_pmos w=4u l=10u          $ as xpb1
* Copy of IB into the NMOS bias diode
xpv1 pv1  IB   VDDA VDDA sg13_hv_pmos w=4u l=10u          $ same as xpb1, one IB into the NMOS bias
xpv2 vbn  IB   pv1  VDDA sg13_hv_pmos w=4u l=10u          $ as xpv1
xnb  vbn  vbn  VSS  VSS  sg13_hv_nmos w=2u l=10u
* Cascode bias diode, W/L of 0.1 puts it one overdrive below the cascodes
xnc  vbc  vbn  VSS  VSS  sg13_hv_nmos w=2u l=10u
xpc  vbc  vbc  VDDA VDDA sg13_hv_pmos w=1u l=10u

*------------------------------------------------------------------ first stage
* Tail at twice IB
xnt  tail vbn  VSS  VSS  sg13_hv_nmos w=4u l=10u
xpair INP INN db da tail VSS mvx_pair
* Fold sources at twice IB, drains one VDSsat below VDDA
xpa1 pa1  IB   VDDA VDDA sg13_hv_pmos w=8u l=10u          $ twice xpb1, 2 IB, low VSDsat leaves the pair its headroom
xpa2 da   IB   pa1  VDDA sg13_hv_pmos w=8u l=10u          $ as xpa1
xpd1 pd1  IB   VDDA VDDA sg13_hv_pmos w=8u l=10u          $ as xpa1
xpd2 db   IB   pd1  VDDA sg13_hv_pmos w=8u l=10u          $ as xpa1
* Cascodes, short and wide to keep their VSG low
xca  ca   vbc  da   VDDA sg13_hv_pmos w=8u l=2u
xcb  o1   vbc  db   VDDA sg13_hv_pmos w=8u l=2u
* Mirror load, two in series for strong inversion: its offset reaches
* the input divided by the pair's gm/ID, so a low gm/ID here pays twice.
* Four in series halved its share but put the mirror pole near the
* crossover.
xma1 ca   ca   ma   VSS  sg13_hv_nmos w=2u l=10u
xma2 ma   ca   VSS  VSS  sg13_hv_nmos w=2u l=10u
xmb1 o1   ca   mb   VSS  sg13_hv_nmos w=2u l=10u
xmb2 mb   ca   VSS  VSS  sg13_hv_nmos w=2u l=10u

*------------------------------------------------------------------ second stage
* Source at five times IB sets the pull-up slew and the output pole
xpo1 po1  IB   VDDA VDDA sg13_hv_pmos w=20u l=10u         $ five times xpb1
xpo2 OUT  IB   po1  VDDA sg13_hv_pmos w=20u l=10u         $ as xpo1
xno  OUT  o1   VSS  VSS  sg13_hv_nmos w=10u l=2u

*------------------------------------------------------------------ compensation
xcc  cc   o1   cap_cmim w=26u l=26u
xrz  OUT  cc   VSS rhigh w=0.5u l=65u                    $ about 180 kOhm at typical, 50 um left the buffer 58 degrees at ff_hot

*------------------------------------------------------------------ disable
* Bias lines to their off rails and output to VSS while released is low
xdp1 IB   REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u      $ small, it only holds a gate line at a rail
xdp2 vbc  REL_H  VDDA VDDA sg13_hv_pmos w=0.5u l=0.5u      $ as xdp1
xdn1 vbn  RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xdp1
xdn2 o1   RELB_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xdp1
xdn3 OUT  RELB_H VSS  VSS  sg13_hv_nmos w=1u   l=0.5u      $ wider, it also discharges the 2 pF load
* HOLD_H turns the output stage's NMOS off, so the output can only pull
* up and never fights a switch that holds OUT at a high level
xdn4 o1   HOLD_H VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u      $ as xdp1, o1 carries only the first stage current
* HOLD_H also pulls the bias line down. IB alone slews its 4 pF of mirror
* gate by 0.9 V in about 20 us, so the loop's slew waited on it.
xdn5 IB   HOLD_H VSS  VSS  sg13_hv_nmos w=0.5u l=10u       $ a few uA, the PMOS mirror's own diode limits it
.ends mvx_ota
