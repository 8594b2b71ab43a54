*----------------------------------------------------------------------
* mvx_core.spice  majvtx analog core in the VDDA domain
*----------------------------------------------------------------------
* Two nets of the macro come out as two ports each, so that a bench can
* break a loop or insert an ammeter: the sensor gate (G) and the loop
* amplifier's output (G_AMP), the sensor drain (D) and the sink (SINK),
* the buffer's output (VOUT) and its inverting input (VOUT_FB).
* mvx_analog joins each pair on one net.
.subckt mvx_core VDDA VSS REL_H RELB_H START_H STARTB_H
+ TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 TRIM_H4 TRIM_H5
+ G G_AMP D SINK VOUT VOUT_FB RUN_H IB_AOK

*------------------------------------------------------------------ sensor and switches
xsw   VDDA VSS REL_H RELB_H START_H STARTB_H s D G mvx_sw
xarr  s D G VDDA VSS x gc gp dp dr mvx_array

*------------------------------------------------------------------ reference and phit
xref  VDDA VSS REL_H RELB_H START_H STARTB_H
+     TRIM_H0 TRIM_H1 TRIM_H2 TRIM_H3 TRIM_H4 TRIM_H5
+     x gc gp dp dr SINK ib_phit ib_ota ib_buf IB_AOK RUN_H mvx_ref
xphit VDDA VSS ib_phit vref RELB_H mvx_phit

*------------------------------------------------------------------ amplifiers
* Loop: drain on the non-inverting input, so a high drain raises the gate.
* START holds its output stage off while the switch holds the gate.
xloop VDDA VSS D vref G_AMP ib_ota REL_H RELB_H START_H mvx_ota
xbuf  VDDA VSS G VOUT_FB VOUT ib_buf REL_H RELB_H VSS mvx_ota

*------------------------------------------------------------------ wire loads
xcwg   G        VSS cparasitic c=60f
xcwd   D        VSS cparasitic c=40f
xcwr   vref     VSS cparasitic c=30f
xcws   s        VSS cparasitic c=40f
xcwo   VOUT     VSS cparasitic c=80f
xcwl1  REL_H    VSS cparasitic c=60f
xcwl2  RELB_H   VSS cparasitic c=60f
xcwl3  START_H  VSS cparasitic c=40f
xcwl4  STARTB_H VSS cparasitic c=40f
* The trim lines run from their level shifters to the sink's switches,
* about 100 um each. They also slow each shifter's latch when the
* power-down force flips it (failure notes).
xcwt0  TRIM_H0  VSS cparasitic c=20f
xcwt1  TRIM_H1  VSS cparasitic c=20f
xcwt2  TRIM_H2  VSS cparasitic c=20f
xcwt3  TRIM_H3  VSS cparasitic c=20f
xcwt4  TRIM_H4  VSS cparasitic c=20f
xcwt5  TRIM_H5  VSS cparasitic c=20f
* RUN_H and IB_AOK run from the reference to mvx_aok, about 150 um each
xcwl5  RUN_H    VSS cparasitic c=30f
xcwb   IB_AOK   VSS cparasitic c=30f
.ends mvx_core
