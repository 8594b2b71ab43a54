*----------------------------------------------------------------------
* mvx_analog.spice  majvtx analog top
*----------------------------------------------------------------------
* Levels below are the leaf cells (mvx_array, mvx_ref, mvx_phit,
* mvx_pair, mvx_ls, mvx_vddok, mvx_sw) and mvx_ota, which a deck
* includes ahead of this file. Wire loads are estimates until drawn.
.subckt mvx_analog VDDA VDD VSS RELEASE START
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VOUT

*------------------------------------------------------------------ VDD presence
xok   VDD VDDA VSS vddok mvx_vddok

*------------------------------------------------------------------ level shifters
xlrel VDD VDDA VSS RELEASE rel_h   relb_h   vddok mvx_ls
xlst  VDD VDDA VSS START   start_h startb_h vddok mvx_ls
xlt0  VDD VDDA VSS TRIM0   trim_h0 trimb0   vddok mvx_ls
xlt1  VDD VDDA VSS TRIM1   trim_h1 trimb1   vddok mvx_ls
xlt2  VDD VDDA VSS TRIM2   trim_h2 trimb2   vddok mvx_ls
xlt3  VDD VDDA VSS TRIM3   trim_h3 trimb3   vddok mvx_ls
xlt4  VDD VDDA VSS TRIM4   trim_h4 trimb4   vddok mvx_ls
xlt5  VDD VDDA VSS TRIM5   trim_h5 trimb5   vddok mvx_ls

*------------------------------------------------------------------ sensor and switches
xsw   VDDA VSS rel_h relb_h start_h startb_h s d g mvx_sw
xarr  s d g VDDA x gc gp dp dr mvx_array

*------------------------------------------------------------------ reference and phit
xref  VDDA VSS rel_h relb_h start_h startb_h
+     trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5
+     x gc gp dp dr d ib_phit ib_ota ib_buf mvx_ref
xphit VDDA VSS ib_phit vref relb_h mvx_phit

*------------------------------------------------------------------ amplifiers
* Loop: drain on the non-inverting input, so a high drain raises the gate.
* START holds its output stage off while the switch holds the gate.
xloop VDDA VSS d vref g ib_ota rel_h relb_h start_h mvx_ota
xbuf  VDDA VSS g VOUT VOUT ib_buf rel_h relb_h VSS mvx_ota

*------------------------------------------------------------------ wire loads
xcwg   g    VSS cparasitic c=60f
xcwd   d    VSS cparasitic c=40f
xcwr   vref VSS cparasitic c=30f
xcws   s    VSS cparasitic c=40f
xcwo   VOUT VSS cparasitic c=80f
xcwl1  rel_h   VSS cparasitic c=60f
xcwl2  relb_h  VSS cparasitic c=60f
xcwl3  start_h VSS cparasitic c=40f
xcwl4  startb_h VSS cparasitic c=40f
.ends mvx_analog
