*----------------------------------------------------------------------
* mvx_analog.spice  majvtx analog top
*----------------------------------------------------------------------
* Levels below are the leaf cells (mvx_array, mvx_ref, mvx_phit,
* mvx_pair, mvx_ls, mvx_vddok, mvx_sw, mvx_aok), mvx_ota and mvx_core,
* which a deck includes ahead of this file.
.subckt mvx_analog VDDA VDD VSS RELEASE START
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUT ANALOG_OK

*------------------------------------------------------------------ VDD presence
xok   VDD VDDA VSS rel_h vddok mvx_vddok

*------------------------------------------------------------------ level shifters
* The VDD-side inputs run about 100 um from the macro's pins to their
* shifters. Without these loads an input held by its driver saw only
* gate capacitance (design failure notes, section 36).
xcwr  RELEASE VSS cparasitic c=20f
xcws  START   VSS cparasitic c=20f
xcw0  TRIM0   VSS cparasitic c=20f
xcw1  TRIM1   VSS cparasitic c=20f
xcw2  TRIM2   VSS cparasitic c=20f
xcw3  TRIM3   VSS cparasitic c=20f
xcw4  TRIM4   VSS cparasitic c=20f
xcw5  TRIM5   VSS cparasitic c=20f
xlrel VDD VDDA VSS RELEASE rel_h   relb_h   vddok mvx_ls
xlst  VDD VDDA VSS START   start_h startb_h vddok mvx_ls
xlt0  VDD VDDA VSS TRIM0   trim_h0 trimb0   vddok mvx_ls
xlt1  VDD VDDA VSS TRIM1   trim_h1 trimb1   vddok mvx_ls
xlt2  VDD VDDA VSS TRIM2   trim_h2 trimb2   vddok mvx_ls
xlt3  VDD VDDA VSS TRIM3   trim_h3 trimb3   vddok mvx_ls
xlt4  VDD VDDA VSS TRIM4   trim_h4 trimb4   vddok mvx_ls
xlt5  VDD VDDA VSS TRIM5   trim_h5 trimb5   vddok mvx_ls

*------------------------------------------------------------------ core
xcore VDDA VSS rel_h relb_h start_h startb_h
+     trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5
+     g g d d VOUT VOUT run_h ib_aok mvx_core

*------------------------------------------------------------------ analog running, to the sequencer
xaok  VDD VDDA VSS rel_h relb_h run_h ib_aok ANALOG_OK mvx_aok
* ANALOG_OK runs to the sequencer's synchroniser, about 150 um
xcwk  ANALOG_OK VSS cparasitic c=30f
.ends mvx_analog
