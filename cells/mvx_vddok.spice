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
xcx    VDDA    X       cap_cmim w=3u l=3u                           $ 14 fF, holds X up while VDDA ramps with VDD off

* fast path while released
* REL_H adds a pull-up of tens of nA on X and a wide pull-down on VDD, so X
* crosses the trigger within a few us of VDD falling. The pull-down is wide
* enough that this threshold stays below the rising one, and it draws nothing
* in power-down.
xbn    GB      N4      NS      VSS     sg13_hv_nmos w=20u   l=1u ng=20 $ about 40 times xna, little gate on N4 so start-up stays quick
xbns   NS      REL_H   VSS     VSS     sg13_hv_nmos w=1u    l=1u    $ switch only
xbp    GB      GB      VDDA    VDDA    sg13_hv_pmos w=2u    l=1u    $ diode, carries the whole mirrored current
xbx    X       GB      VDDA    VDDA    sg13_hv_pmos w=6u    l=1u    $ three times xbp, 40 to 90 nA into X
xbd    X       VDD     ND      VSS     sg13_hv_nmos w=10u   l=10u   $ threshold at least 85 mV below the rising one at every corner
xbds   ND      REL_H   VSS     VSS     sg13_hv_nmos w=1u    l=1u    $ switch only

* Schmitt trigger on X
* X crosses mid-rail slowly at nA, so the first stage needs its own snap to
* ride out the kick that xvdhe couples back into X when it switches.
xs1p   SP      X       VDDA    VDDA    sg13_hv_pmos w=0.3u  l=4u    $ long, limits the current while X passes mid-rail
xs2p   Y1      X       SP      VDDA    sg13_hv_pmos w=0.3u  l=4u    $ as xs1p
xs3p   SP      Y1      VSS     VDDA    sg13_hv_pmos w=0.3u  l=1u    $ feedback, trips near 0.75 V and 2.4 V at tt
xs2n   Y1      X       SN      VSS     sg13_hv_nmos w=0.3u  l=4u    $ as xs1n
xs1n   SN      X       VSS     VSS     sg13_hv_nmos w=0.3u  l=4u    $ long, limits the current while X passes mid-rail
xs3n   SN      Y1      VDDA    VSS     sg13_hv_nmos w=0.3u  l=1u    $ feedback, trips near 0.75 V and 2.4 V at tt

* The trigger and its buffer switch over tens to hundreds of ns. A snap
* within one time step sends the PSP model, which has no voltage limiting,
* to NaN and the transient stalls.
xcy    Y1    VSS   cap_cmim w=12u l=12u                    $ 216 fF, slows only the trigger's snap

* output buffer
xi2p   Y2      Y1      VDDA    VDDA    sg13_hv_pmos w=0.5u  l=0.5u  $ drives xi3 only
xi2n   Y2      Y1      VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ drives xi3 only
xcy2   Y2    VSS   cap_cmim w=6u l=6u                      $ 54 fF, slows the buffer's edge as xcy does the trigger's
xi3p   VDDOK_H Y2      VDDA    VDDA    sg13_hv_pmos w=2u    l=0.45u $ eight shifter inputs and 50 fF of wire in a few ns
xi3n   VDDOK_H Y2      VSS     VSS     sg13_hv_nmos w=1u    l=0.45u $ as xi3p
xcok   VDDOK_H VSS   cap_cmim w=10u l=10u                  $ 150 fF, edges of tens of ns into the eight shifters

.ends mvx_vddok
