*-------------------------------------------------------------------------------
* mvx_ls.spice  VDD to VDDA level shifter with power-down force
*-------------------------------------------------------------------------------
.subckt mvx_ls VDD VDDA VSS IN OUT OUTB VDDOK_H

* input inverter on VDD, 1.2 V devices like the logic that drives it
xinvp  INB     IN      VDD     VDD     sg13_lv_pmos w=1.0u  l=0.13u $ drives one pull-down gate, fast enough at VDD 1.08 V
xinvn  INB     IN      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u $ drives one pull-down gate

* enable inverter on VDDA
xokp   OKB     VDDOK_H VDDA    VDDA    sg13_hv_pmos w=0.5u  l=0.5u  $ drives the force gate only
xokn   OKB     VDDOK_H VSS     VSS     sg13_hv_nmos w=0.5u  l=0.5u  $ drives the force gate only
xcok   VDDA    OKB     cap_cmim w=3u l=3u                           $ 14 fF, OKB follows VDDA up, so the force holds from the first volts

* cross-coupled latch
xlatp1 OUTB    OUT     VDDA    VDDA    sg13_hv_pmos w=0.5u  l=1.0u  $ weak so the pull-downs win at sf, -20 C
xlatp2 OUT     OUTB    VDDA    VDDA    sg13_hv_pmos w=0.5u  l=1.0u  $ weak so the pull-downs win at sf, -20 C

* pull-downs
* The set side goes through xdnen, so a high IN cannot fight the force while
* VDD is up and VDDOK_H is still low.
xdnset MID     IN      VSS     VSS     sg13_hv_nmos w=4.0u  l=0.5u  $ flips 100 fF in about 10 ns at sf, -20 C, VDD 1.08 V
xdnen  OUTB    VDDOK_H MID     VSS     sg13_hv_nmos w=4.0u  l=0.5u  $ series enable at full VDDA drive, adds little
xdnrst OUT     INB     VSS     VSS     sg13_hv_nmos w=4.0u  l=0.5u  $ flips 100 fF in about 5 ns at sf, -20 C, VDD 1.08 V

* power-down force
xforce OUT     OKB     VSS     VSS     sg13_hv_nmos w=1.0u  l=0.5u  $ full VDDA drive, overpowers xlatp2 in about 2 ns

.ends mvx_ls
