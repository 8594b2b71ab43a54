*-------------------------------------------------------------------------------
* mvx_aok.spice  VDDA supply monitor with VDD-level output
*-------------------------------------------------------------------------------
.subckt mvx_aok VDD VDDA VSS REL_H RELB_H RUN_H IB AOK

*------------------------------------------------------------------ enable
* EN is RUN_H and REL_H
xnap   ENB     RUN_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ NAND, minimum hv device: it drives 3 fF and a few gates
xnbp   ENB     REL_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ as xnap
xnan   ENB     RUN_H   NE      VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xnap, two in series still pull ENB down in tens of ns
xnbn   NE      REL_H   VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xnan
xenp   EN      ENB     VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ inverter, minimum hv device
xenn   EN      ENB     VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xenp
xcenb  VDDA    ENB     cap_cmim w=1.5u l=1.5u                       $ 3 fF to VDDA, ENB starts high
xcen   EN      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF, EN starts low

*------------------------------------------------------------------ bandgap core
* PNP core with a self-biased NMOS loop. N1 and N2 hold E1 and S2 at one
* level, so R1 carries VT ln 24 and every PMOS leg about 100 nA. VBG is
* Q3's VEB plus that current in R2. The loop's offset reaches VBG times
* R2/R1, so the pair is drawn large.
xp1a   P1A     PG      VDDA    VDDA    sg13_hv_pmos w=4u    l=10u   $ mirror leg, 20 um long in two for 0.8 % of current sigma and a light PG
xp1b   NG      PG      P1A     VDDA    sg13_hv_pmos w=4u    l=10u   $ as xp1a
xp2a   P2A     PG      VDDA    VDDA    sg13_hv_pmos w=4u    l=10u   $ diode leg, as xp1a
xp2b   PG      PG      P2A     VDDA    sg13_hv_pmos w=4u    l=10u   $ as xp1a
xp3a   P3A     PG      VDDA    VDDA    sg13_hv_pmos w=4u    l=10u   $ output leg, as xp1a
xp3b   VBG     PG      P3A     VDDA    sg13_hv_pmos w=4u    l=10u   $ as xp1a
xn1    NG      NG      E1      VSS     sg13_hv_nmos w=40u   l=10u ng=8  $ 400 um2, 0.5 mV of pair sigma
xn2    PG      NG      S2      VSS     sg13_hv_nmos w=40u   l=10u ng=8  $ as xn1
xr1    S2      E2      VSS     rhigh w=1u l=580u                    $ R1, VT ln 24 at 100 nA
xr2a   VBG     R2A     VSS     rhigh w=1u l=1740u                    $ R2 in two, VBG near its flat point
xr2b   R2A     E3      VSS     rhigh w=1u l=1740u                    $ as xr2a
xq1    VSS     VSS     E1      pnpMPA                               $ unit
xq3    VSS     VSS     E3      pnpMPA                               $ unit
xq2a   VSS     VSS     E2      pnpMPA                               $ 24 units
xq2b   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2c   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2d   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2e   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2f   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2g   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2h   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2i   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2j   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2k   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2l   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2m   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2n   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2o   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2p   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2q   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2r   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2s   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2t   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2u   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2v   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2w   VSS     VSS     E2      pnpMPA                               $ as xq2a
xq2x   VSS     VSS     E2      pnpMPA                               $ as xq2a
xcvbg  VBG     VSS     cap_cmim w=5u l=5u                           $ 37 fF, holds VBG against the comparator's gate kick
* The emitters carry only a few fF of junction. As the loop stops, they
* fell within one step and stalled the simulator.
xce1   E1      VSS     cap_cmim w=3u l=3u                           $ 14 fF
xce2   E2      VSS     cap_cmim w=3u l=3u                           $ 14 fF
xce3   E3      VSS     cap_cmim w=3u l=3u                           $ 14 fF

*------------------------------------------------------------------ bias leg
xp5    NB      PG      VDDA    VDDA    sg13_hv_pmos w=2u    l=10u   $ the W/L of a mirror leg, about 100 nA
xnd    NB      NB      VSS     VSS     sg13_hv_nmos w=16u   l=10u ng=16 $ 6 nA a micron, the density of the slope diode

*------------------------------------------------------------------ start-up
* KS waits at VDDA in power-down and pulls PG down once released. The
* bias leg then pulls KS low. While the reference runs, IB's copy pulls
* KS up again whenever the core carries less than 40 % of its current,
* which kicks it and holds the output low. During a VDDA ramp of 10 mV/us
* the core sat near a tenth of its current until the ramp ended.
xpb    IB      IB      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ diode for the reference's 20 nA
xpk    KS      IB      VDDA    VDDA    sg13_hv_pmos w=0.5u  l=10u   $ 10 nA, a tenth of the pull-down
xko    KS      REL_H   VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ holds KS high in power-down
xkp    KS      NB      VSS     VSS     sg13_hv_nmos w=4u    l=10u   $ 25 nA settled, so KS stays high below 40 % of the core's current
xcks   KS      VSS     cap_cmim w=2u l=2u                           $ 6 fF, KS falls while the core is still low
xka    PG      KS      K1      VSS     sg13_hv_nmos w=0.15u l=10u   $ kick, 40 um long in four for a few hundred nA
xkc    K1      KS      K2      VSS     sg13_hv_nmos w=0.15u l=10u   $ as xka
xkd    K2      KS      K3      VSS     sg13_hv_nmos w=0.15u l=10u   $ as xka
xke    K3      KS      K4      VSS     sg13_hv_nmos w=0.15u l=10u   $ as xka
xkb    K4      REL_H   VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ switch, no kick in power-down
* The kick stack's inner nodes float once xkb opens at power-down, and with
* only junction on them the step collapsed there (ff_hot mismatch)
xck1   K1      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF
xck2   K2      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF
xck3   K3      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF
xck4   K4      VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF

*------------------------------------------------------------------ divider
* RH is shorted while the level is low, which raises the rising trip
xdt    DT      RELB_H  VDDA    VDDA    sg13_hv_pmos w=1u    l=0.5u  $ switch only
xrt    DT      X       VSS     rhigh w=1u l=2935u                   $ upper arm
xrb    X       H       VSS     rhigh w=1u l=2025u                   $ lower arm
xrh    H       VSS     VSS     rhigh w=1u l=36u                     $ hysteresis step
xhs    H       LVB     VSS     VSS     sg13_hv_nmos w=1u    l=0.5u  $ switch, a few kOhm against RH

*------------------------------------------------------------------ level comparator
* A PMOS pair, so a VBG still high from the start-up reads as a low level.
* CO falls once X passes VBG, and LV rises.
xmt    CT      PG      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ tail, about 50 nA
xm1    CO      X       CT      VDDA    sg13_hv_pmos w=5u    l=10u   $ 50 um2, 0.9 mV of pair sigma and little gate on VBG
xm2    DA      VBG     CT      VDDA    sg13_hv_pmos w=5u    l=10u   $ as xm1
xm3    DA      DA      VSS     VSS     sg13_hv_nmos w=4u    l=10u   $ load mirror
xm4    CO      DA      VSS     VSS     sg13_hv_nmos w=4u    l=10u   $ as xm3
xm5    LV      CO      VSS     VSS     sg13_hv_nmos w=1u    l=2u    $ second stage
xm6    LV      PG      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u   $ about 50 nA load, off while the core is off
xclv   LV      VSS     cap_cmim w=3u l=3u                           $ 14 fF, edges of hundreds of ns
xi1    LVB     LV      VDDA    VDDA    sg13_hv_pmos w=0.3u  l=10u   $ inverter, as xg1
xi2    LVB     LV      VSS     VSS     sg13_hv_nmos w=0.3u  l=10u   $ as xi1

*------------------------------------------------------------------ slope detector
* CS carries C dV/dt of VDDA into the diode MA, biased at I0. FR falls
* once MA carries 1.5 I0 and FF rises once it carries 0.56 I0, so about
* 1 mV/us either way. FF's point sits above half, because the falling
* threshold came out a fifth higher than the rising one at one half. Every source is a stack of one PMOS unit off PG and
* every NMOS a count of one unit, so each ratio is a count and holds over
* corners. The flag sources run at 7.5 and 10 I0, so a 0.5 V/us edge swings
* a flag within a few hundred ns. R is tied to NB, whose fingers carry
* I0 each, until RUN_H and the level are both high. The core overshoots
* as it starts, and R then follows NB back down, so it starts at its
* settled level.
xcs    VDDA    R       cap_cmim w=48.6u l=48.6u                     $ 3.5 pF, 3.5 nA at 1 mV/us
xma    R       R       VSS     VSS     sg13_hv_nmos w=1u    l=10u   $ diode, one unit, the finger of xnd
xmb    FR      R       VSS     VSS     sg13_hv_nmos w=5u    l=10u ng=5  $ five units, against 7.5 I0
xmc    FF      R       VSS     VSS     sg13_hv_nmos w=18u   l=10u ng=18 $ eighteen units, against 10 I0
xs0a   S0A     PG      VDDA    VDDA    sg13_hv_pmos w=0.5u  l=10u   $ I0, five units in series, 6 nA like a finger of xnd
xs0b   S0B     PG      S0A     VDDA    sg13_hv_pmos w=0.5u  l=10u   $ as xs0a
xs0c   S0C     PG      S0B     VDDA    sg13_hv_pmos w=0.5u  l=10u   $ as xs0a
xs0d   S0D     PG      S0C     VDDA    sg13_hv_pmos w=0.5u  l=10u   $ as xs0a
xs0e   R       PG      S0D     VDDA    sg13_hv_pmos w=0.5u  l=10u   $ as xs0a
xs1a   S1A     PG      VDDA    VDDA    sg13_hv_pmos w=1.5u  l=10u ng=3  $ 7.5 I0, three units wide and two long
xs1b   FR      PG      S1A     VDDA    sg13_hv_pmos w=1.5u  l=10u ng=3  $ as xs1a
xs2    FF      PG      VDDA    VDDA    sg13_hv_pmos w=1u    l=10u ng=2  $ 10 I0, two units
xsp    R       ENB     NB      VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ switch, ties R to NB until RUN_H
xsl    R       LVB     NB      VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ switch, and while the level is low

*------------------------------------------------------------------ power-down
xo1    PG      REL_H   VDDA    VDDA    sg13_hv_pmos w=0.5u  l=0.5u  $ small, it only holds a gate line at a rail
xo2    NG      RELB_H  VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ as xo1
xo3    NB      RELB_H  VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ as xo1
xo4    DA      RELB_H  VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ as xo1
xo5    LV      RELB_H  VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ as xo1, level low
xo6    FR      RELB_H  VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ as xo1, rising
xo7    FF      REL_H   VDDA    VDDA    sg13_hv_pmos w=0.5u  l=0.5u  $ as xo1, falling

*------------------------------------------------------------------ combine
* G is high with the level above the trip, the core running and VDDA not
* falling. Y falls with G, EN and VDDA not rising.
xg1    G1      LVB     VDDA    VDDA    sg13_hv_pmos w=0.3u  l=10u   $ NOR, long, a slow input crossing draws little
xg2    G2      KS      G1      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ as xg1
xg3    G       FF      G2      VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ short, FF carries tens of nA and swings fast
xg4    G       LVB     VSS     VSS     sg13_hv_nmos w=0.3u  l=10u   $ as xg1
xg5    G       KS      VSS     VSS     sg13_hv_nmos w=0.3u  l=10u   $ as xg1
xg6    G       FF      VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xg3
xcg    G       VSS     cap_cmim w=1.5u l=1.5u                       $ 3 fF, G starts low
xy1    Y       G       VDDA    VDDA    sg13_hv_pmos w=0.3u  l=10u   $ NAND, as xg1
xy2    Y       EN      VDDA    VDDA    sg13_hv_pmos w=0.3u  l=10u   $ as xg1
xy3    Y       FR      VDDA    VDDA    sg13_hv_pmos w=0.3u  l=0.5u  $ as xg3
xy4    Y       G       Y1      VSS     sg13_hv_nmos w=0.3u  l=10u   $ as xg1
xy5    Y1      EN      Y2      VSS     sg13_hv_nmos w=0.3u  l=10u   $ as xg1
xy6    Y2      FR      VSS     VSS     sg13_hv_nmos w=0.3u  l=0.5u  $ as xg3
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
