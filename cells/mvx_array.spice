*----------------------------------------------------------------------
* mvx_array.spice  sensor and reference PMOS units
*----------------------------------------------------------------------
* Every device is one unit, W = 18.6 um, L = 3.4 um (IS near 136 nA at
* tt). Series stacks share their gate and the VDDA well, so a stack of
* k units acts as one device of IS/k in UICM.
*
* Ports
*   SW     sensor source and its own n-well
*   SD SG  sensor drain and gate
*   VDDA   reference units' sources and wells
*   VSS    substrate
*   X      self-cascode middle node
*   GC     self-cascode gate (diode node)
*   GP     PTAT pair gate (diode node)
*   DP     PTAT pair output drain
*   DR     drain of the PTAT diode's replica
.subckt mvx_array SW SD SG VDDA VSS X GC GP DP DR

*------------------------------------------------------------------ sensor
* Four units in parallel in one well, IS about 0.54 uA, gate area 253 um2
xs1 SD SG SW SW sg13_hv_pmos w=18.6u l=3.4u
xs2 SD SG SW SW sg13_hv_pmos w=18.6u l=3.4u
xs3 SD SG SW SW sg13_hv_pmos w=18.6u l=3.4u
xs4 SD SG SW SW sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ self-cascode, linear device
* M2: eight units in series, VDDA to X, carries I1 + I4 at if near 32
xa1 a1 GC VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xa2 a2 GC a1   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa3 a3 GC a2   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa4 a4 GC a3   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa5 a5 GC a4   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa6 a6 GC a5   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa7 a7 GC a6   VDDA sg13_hv_pmos w=18.6u l=3.4u
xa8 X  GC a7   VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ self-cascode, saturated device
* M1: two strings of four units, X to GC, diode, carries I1 at if near 5.4
xb1 b1 GC X  VDDA sg13_hv_pmos w=18.6u l=3.4u
xb2 b2 GC b1 VDDA sg13_hv_pmos w=18.6u l=3.4u
xb3 b3 GC b2 VDDA sg13_hv_pmos w=18.6u l=3.4u
xb4 GC GC b3 VDDA sg13_hv_pmos w=18.6u l=3.4u
xc1 c1 GC X  VDDA sg13_hv_pmos w=18.6u l=3.4u
xc2 c2 GC c1 VDDA sg13_hv_pmos w=18.6u l=3.4u
xc3 c3 GC c2 VDDA sg13_hv_pmos w=18.6u l=3.4u
xc4 GC GC c3 VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ PTAT pair
* M3: four units in series from VDDA, diode, I1/2 at if near 5.4
xd1 d1 GP VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xd2 d2 GP d1   VDDA sg13_hv_pmos w=18.6u l=3.4u
xd3 d3 GP d2   VDDA sg13_hv_pmos w=18.6u l=3.4u
xd4 GP GP d3   VDDA sg13_hv_pmos w=18.6u l=3.4u
* M4: four units in parallel from X, I1/4 at if near 0.17 (weak inversion)
xe1 DP GP X VDDA sg13_hv_pmos w=18.6u l=3.4u
xe2 DP GP X VDDA sg13_hv_pmos w=18.6u l=3.4u
xe3 DP GP X VDDA sg13_hv_pmos w=18.6u l=3.4u
xe4 DP GP X VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ replica of M3
* Copies I1/2 out of the loop, so the output mirrors do not load its
* diode node and slow the loop
xr1 r1 GP VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xr2 r2 GP r1   VDDA sg13_hv_pmos w=18.6u l=3.4u
xr3 r3 GP r2   VDDA sg13_hv_pmos w=18.6u l=3.4u
xr4 DR GP r3   VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ dummies
* Edge units, gate and source at VDDA so that they stay off
xf1 VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xf2 VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xf3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xf4 VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
.ends mvx_array
