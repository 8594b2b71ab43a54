*-------------------------------------------------------------------------------
* mvx_aok.spice  analog-OK detector with VDD-level output
*-------------------------------------------------------------------------------
.subckt mvx_aok VDD VDDA VSS REL_H RELB_H RUN_H IB AOK

*------------------------------------------------------------------ enable
* EN is RUN_H and REL_H
xnap   ENB     RUN_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ NAND, minimum hv device: it drives 3 fF and two gates
xnbp   ENB     REL_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ as xnap
xnan   ENB     RUN_H   NE      VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xnap, two in series still pull ENB down in tens of ns
xnbn   NE      REL_H   VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xnan
xenp   EN      ENB     VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ inverter, minimum hv device: it drives xcs, xyo and 3 fF
xenn   EN      ENB     VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xenp
xcenb  VDDA    ENB     cap_cmim w=1.5u l=1.5u                       $ 3 fF to VDDA, ENB starts high
xcen   EN      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF, EN starts low

*------------------------------------------------------------------ bias
* IB sinks about 20 nA while the reference runs
xpb    IB      IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ diode
xpbo   IB      REL_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ mirror off in power-down
xpp1   Y       IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ four units, 80 nA into Y
xpp2   Y       IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ as xpp1
xpp3   Y       IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ as xpp1
xpp4   Y       IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ as xpp1
xph    H       IB      VDDA    VDDA    sg13_hv_pmos w=0.5u  l=10u   $ 10 nA more while not OK, about 90 mV of hysteresis
xphs   Y       Z       H       VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ switch only
xch    H       VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF, H is an inner node of the snap

*------------------------------------------------------------------ VGS stack
* Two diodes of eight 0.15 um by 10 um hv NMOS units in series, run while
* released. At the threshold each carries about 45 nA, some 24 uA a square,
* near the point where the VGS hardly moves with temperature. The
* reference's current is lowest at ss_cold and highest at ff_hot, which
* narrows the spread of the threshold further.
xst    T       RELB_H  VDDA    VDDA    sg13_hv_pmos w=1u    l=0.5u  $ switch only
xt1    T       T       T1      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt2    T1      T       T2      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt3    T2      T       T3      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt4    T3      T       T4      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt5    T4      T       T5      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt6    T5      T       T6      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt7    T6      T       T7      VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xt8    T7      T       M       VSS     sg13_hv_nmos w=0.15u l=10u   $ upper diode unit
xd1    M       M       D1      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd2    D1      M       D2      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd3    D2      M       D3      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd4    D3      M       D4      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd5    D4      M       D5      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd6    D5      M       D6      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd7    D6      M       D7      VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xd8    D7      M       VSS     VSS     sg13_hv_nmos w=0.15u l=10u   $ lower diode unit
xmo    M       RELB_H  VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ switch only
xcm    VDDA    M       cap_cmim w=5u l=5u                           $ 37 fF, about the stack's own ratio, so M follows a VDDA step at once

*------------------------------------------------------------------ comparator
* Y falls once the stack's copy outruns the bias
xc1    Y       M       C1      VSS     sg13_hv_nmos w=0.15u l=10u   $ half the lower diode's length, twice its current
xc2    C1      M       C2      VSS     sg13_hv_nmos w=0.15u l=10u   $ copy unit
xc3    C2      M       C3      VSS     sg13_hv_nmos w=0.15u l=10u   $ copy unit
xc4    C3      M       CS      VSS     sg13_hv_nmos w=0.15u l=10u   $ copy unit
xcs    CS      EN      VSS     VSS     sg13_hv_nmos w=1u    l=0.5u  $ switch, keeps the copy out of xyo while RUN_H is low
xyo    Y       EN      VDDA    VDDA    sg13_hv_pmos w=0.15u l=2u    $ not OK while disabled, edges of tens of ns
xcy    VDDA    Y       cap_cmim w=1.5u l=1.5u                       $ 3 fF to VDDA, Y starts high

*------------------------------------------------------------------ VDDA-side output
xzp    Z       Y       VDDA    VDDA    sg13_hv_pmos w=0.15u l=2u    $ a few uA while Y crosses, little gate on Y
xzn    Z       Y       VSS     VSS     sg13_hv_nmos w=0.15u l=2u    $ as xzp
xcz    Z       VSS     cap_cmim w=3u l=3u                           $ 14 fF, Z starts low and its edges take tens of ns
xzbp   ZB      Z       VDDA    VDDA    sg13_hv_pmos w=0.15u l=2u    $ drives xoff only
xzbn   ZB      Z       VSS     VSS     sg13_hv_nmos w=0.15u l=2u    $ as xzbp
xczb   VDDA    ZB      cap_cmim w=2u l=2u                           $ 6 fF to VDDA, ZB follows VDDA up and xoff holds AOK low

*------------------------------------------------------------------ shift down to VDD
* No latch, so AOK can only come up high with Z high, and Z needs VDDA.
xap    AOKB    Z       VDD     VDD     sg13_hv_pmos w=2u    l=0.5u  $ wide, still on at -1.08 V after the dose shift
xan    AOKB    Z       VSS     VSS     sg13_hv_nmos w=0.3u  l=1u    $ long, for leakage at ff_hot
xcab   VDD     AOKB    cap_cmim w=2u l=2u                           $ 6 fF to VDD, AOK starts low
xop    AOK     AOKB    VDD     VDD     sg13_lv_pmos w=0.3u  l=1u    $ long, 0.1 nA off at ff_hot
xon    AOK     AOKB    VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ thick oxide, a thin one held on leaks 1 nA of gate current
xoff   AOK     ZB      VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ holds AOK at VSS with VDD off

.ends mvx_aok
