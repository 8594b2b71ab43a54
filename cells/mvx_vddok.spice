*-------------------------------------------------------------------------------
* mvx_vddok.spice  VDD-present detector on VDDA, about 1 nA
*-------------------------------------------------------------------------------
.subckt mvx_vddok VDD VDDA VSS REL_H VDDOK_H

* PTAT pair, phit ln 8 across the bottom of the self-cascode
xp3    G3      G3      VDDA    VDDA    sg13_hv_pmos w=2u    l=2u    $ deep weak inversion at 0.3 nA
xp4    N4      G3      SX      VDDA    sg13_hv_pmos w=16u   l=2u    $ 8 times xp3, sets the ln 8

* self-cascode, runs near its own specific current
xpb1   SX      GA      B1      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ bottom, four units, half the top's W/L
xpb2   B1      GA      B2      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ bottom unit
xpb3   B2      GA      B3      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ bottom unit
xpb4   B3      GA      VDDA    VDDA    sg13_hv_pmos w=0.3u  l=10u   $ bottom unit
xpa1   GA      GA      A1      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ top, two units, about 0.3 nA a branch at tt
xpa2   A1      GA      SX      VDDA    sg13_hv_pmos w=0.3u  l=10u   $ top unit

* NMOS mirror, 1:1:1
xn4    N4      N4      VSS     VSS     sg13_hv_nmos w=1u    l=4u    $ weak inversion, long for matching
xna    GA      N4      VSS     VSS     sg13_hv_nmos w=1u    l=4u    $ same as xn4
xn3    G3      N4      VSS     VSS     sg13_hv_nmos w=1u    l=4u    $ same as xn4

* start-up
* The zero-current state is kicked by the VDDA ramp through xcs. Both halves
* of the loop are pulled on, because the PTAT pair alone gets no current
* while the self-cascode is off.
xcs    VDDA    KICK    cap_cmim w=5u l=5u                           $ 37 fF, lifts KICK to most of VDDA
xmsg   G3      KICK    VSS     VSS     sg13_hv_nmos w=0.3u  l=1u    $ small, any pull-down starts the PTAT pair
xmsa   GA      KICK    VSS     VSS     sg13_hv_nmos w=0.3u  l=1u    $ small, any pull-down starts the self-cascode
xmd    KICK    N4      VSS     VSS     sg13_hv_nmos w=10u   l=4u    $ ten times the mirror, clears KICK quickly

* comparator, VDD against the mirrored current
xpx    X       G3      VDDA    VDDA    sg13_hv_pmos w=2u    l=2u    $ copy of xp3
xvd1   X       VDD     N1A     VSS     sg13_hv_nmos w=0.15u l=10u   $ minimum width, four units, 0.6 V at tt
xvd2   N1A     VDD     N1B     VSS     sg13_hv_nmos w=0.15u l=10u   $ threshold unit
xvd3   N1B     VDD     N1C     VSS     sg13_hv_nmos w=0.15u l=10u   $ threshold unit
xvd4   N1C     VDD     VSS     VSS     sg13_hv_nmos w=0.15u l=10u   $ threshold unit
xvdh1  XH      VDD     XH2     VSS     sg13_hv_nmos w=0.15u l=10u   $ two units, twice the stack, about 80 mV hysteresis
xvdh2  XH2     VDD     VSS     VSS     sg13_hv_nmos w=0.15u l=10u   $ hysteresis unit
xvdhe  X       VDDOK_H XH      VSS     sg13_hv_nmos w=0.3u  l=1u    $ switch only
xcx    VDDA    X       cap_cmim w=4u l=4u                           $ 24 fF, holds X up while VDDA ramps with VDD off and keeps the thresholds' hysteresis

* fast path while released
* REL_H adds a pull-up of tens of nA on X and a wide pull-down on VDD, so X
* crosses the trigger within a few us of VDD falling. The pull-down is wide
* enough that this threshold stays below the rising one, and it draws nothing
* in power-down. REL_H also speeds up the first two stages of the trigger
* (xsbm, xtbp) to flip within about 1 us.
xbn    GB      N4      NS      VSS     sg13_hv_nmos w=20u   l=1u ng=20 $ about 40 times xna, little gate on N4 so start-up stays quick
xbns   NS      REL_H   VSS     VSS     sg13_hv_nmos w=1u    l=1u    $ switch only
xbp    GB      GB      VDDA    VDDA    sg13_hv_pmos w=2u    l=1u    $ diode, carries the whole mirrored current
xbx    X       GB      VDDA    VDDA    sg13_hv_pmos w=6u    l=1u    $ three times xbp, 40 to 90 nA into X
xbd    X       VDD     ND      VSS     sg13_hv_nmos w=10u   l=10u   $ threshold 75 mV or more below the rising one at every corner
xbds   ND      REL_H   VSS     VSS     sg13_hv_nmos w=1u    l=1u    $ switch only

* trigger on X
* Each of the first two stages is starved by a mirror of the bias. While X
* rises at 0.3 nA after VDD is lost in power-down, the detector then draws
* about 1 nA more. An unstarved path, enabled by the following stage, holds
* each state and gives the hysteresis and the snap. Every inner node carries a
* MIM capacitor, because a node on gate capacitance alone can snap within one
* time step and send the PSP model to NaN.
xs0p   SPS     G3      VDDA    VDDA    sg13_hv_pmos w=10u   l=0.5u  $ 20 to 40 nA, lifts Y1 within a few us of VDD returning
xsap   SPS     Y2      VDDA    VDDA    sg13_hv_pmos w=0.15u l=4u    $ unstarves the pull-up while VDD is present, weak for a slow snap
xs1p   Y1      X       SPS     VDDA    sg13_hv_pmos w=0.15u l=1u    $ minimum gate on X
xs1n   Y1      X       SNS     VSS     sg13_hv_nmos w=0.15u l=1u    $ minimum gate on X
xs0n   SNS     N4      VSS     VSS     sg13_hv_nmos w=1u    l=1u    $ about 1 nA, all the trigger draws while X rises at 0.3 nA
xsan   SNS     Y2      VSS     VSS     sg13_hv_nmos w=0.15u l=4u    $ holds Y1 low once VDD is off, so X must fall to about 0.5 V
xsbs   SNS     REL_H   SB      VSS     sg13_hv_nmos w=0.15u l=1u    $ switch only
xsbm   SB      N4      VSS     VSS     sg13_hv_nmos w=40u   l=0.5u  $ 20 to 80 nA while released, below xs1p's pull-up until X nears VDDA
xcy1   Y1      VSS     cap_cmim w=3u l=3u                           $ 14 fF, edges of Y1 over hundreds of ns
xcsn   SNS     VSS     cap_cmim w=2u l=2u                           $ 6 fF, SNS floats on nA once xsan opens

* second stage, starved
xt0p   TP      G3      VDDA    VDDA    sg13_hv_pmos w=5u    l=0.5u  $ 10 to 20 nA, the most that the slow fall of Y1 draws
xtbp   TP      GB      VDDA    VDDA    sg13_hv_pmos w=6u    l=1u    $ three times xbp, raises Y2 within 1 us while released
xtap   TP      Y3      VDDA    VDDA    sg13_hv_pmos w=0.15u l=4u    $ holds Y2 high once VDD is off
xt1p   Y2      Y1      TP      VDDA    sg13_hv_pmos w=0.15u l=1u    $ minimum gate on Y1
xt1n   Y2      Y1      TN      VSS     sg13_hv_nmos w=0.15u l=1u    $ minimum gate on Y1
xt0n   TN      N4      VSS     VSS     sg13_hv_nmos w=20u   l=0.5u  $ 10 to 45 nA, lowers Y2 within about 1 us of Y1 rising
xtan   TN      Y3      VSS     VSS     sg13_hv_nmos w=0.15u l=4u    $ holds Y2 low while VDD is present
xcy2   VDDA    Y2      cap_cmim w=3u l=3u                           $ 14 fF to VDDA, Y2 follows VDDA up so VDDOK_H starts low

* third stage
xu1p   Y3      Y2      VDDA    VDDA    sg13_hv_pmos w=0.15u l=4u    $ about 1 uA, the first stage without a mirror
xu1n   Y3      Y2      VSS     VSS     sg13_hv_nmos w=0.15u l=4u    $ as xu1p
xcy3   Y3      VSS     cap_cmim w=3u l=3u                           $ 14 fF, edges of about 100 ns into xi2

* output buffer
xi2p   Y4      Y3      VDDA    VDDA    sg13_hv_pmos w=0.5u  l=0.5u  $ drives xi3 only
xi2n   Y4      Y3      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ drives xi3 only
xcy4   VDDA    Y4      cap_cmim w=6u l=6u                           $ 54 fF to VDDA, xi3 then holds VDDOK_H low from the first volts of VDDA
xi3p   VDDOK_H Y4      VDDA    VDDA    sg13_hv_pmos w=2u    l=0.45u $ eight shifter inputs and 50 fF of wire in a few ns
xi3n   VDDOK_H Y4      VSS     VSS     sg13_hv_nmos w=1u    l=0.45u $ as xi3p
xcok   VDDOK_H VSS     cap_cmim w=10u l=10u                         $ 150 fF, edges of tens of ns into the eight shifters

.ends mvx_vddok
