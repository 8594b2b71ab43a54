*-------------------------------------------------------------------------------
* mvx_sw.spice  sensor grounding, source and start switches
*-------------------------------------------------------------------------------
.subckt mvx_sw VDDA VSS REL_H RELB_H START_H STARTB_H S D G

* source switch and its gate driver
xdrvp  SRCG     REL_H    VDDA     VDDA     sg13_hv_pmos w=2u    l=0.5u  $ turns the switch off within a few ns at power-down
xdrvn  SRCG     REL_H    VSS      VSS      sg13_hv_nmos w=0.3u  l=4u    $ weak, a softer S edge kicks less charge into D
xsrc   S        SRCG     VDDA     VDDA     sg13_hv_pmos w=80u   l=0.5u  $ under 0.1 mV at 0.8 uA at every corner, about 2 nA off at ff, 85 C

* start switch, holds the gate at the source
xstp   G        STARTB_H S        VDDA     sg13_hv_pmos w=5u    l=0.5u  $ about 1.5 kOhm, 3 mV against 2 uA
xstn   G        START_H  S        VSS      sg13_hv_nmos w=2u    l=0.5u  $ speeds the first part of the gate rise
* Drain held at the source too, or the gate's step couples it above the
* well through the sensor's Cgd and forward-biases the drain junction
xstd   D     STARTB_H S     VDDA  sg13_hv_pmos w=1u   l=0.5u   $ sensor is off, so it carries only the coupled charge

* grounding switches, on in power-down
xgnds  S        RELB_H   VSS      VSS      sg13_hv_nmos w=2u    l=0.5u  $ holds source and well against the source switch leakage
xgndd  D        RELB_H   VSS      VSS      sg13_hv_nmos w=0.5u  l=2u    $ small and long, leaks well under 1 nA into D at ff, 85 C
xgndg  G        RELB_H   VSS      VSS      sg13_hv_nmos w=1u    l=1u    $ discharges 1.5 pF within about 10 ns

.ends mvx_sw
