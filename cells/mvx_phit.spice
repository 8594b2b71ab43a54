*----------------------------------------------------------------------
* mvx_phit.spice  self-cascode phit generator, VREF = VDDA - phit
*----------------------------------------------------------------------
* Weak-inversion self-cascode of sensor units. With IS1/IS2 = 5/3 and
* IB near 0.22 IS of one unit, UICM gives VDDA - VREF = 0.999 phit.
* IB comes from the reference, so the inversion level holds over
* process and temperature. VREF feeds only a gate.
.subckt mvx_phit VDDA VSS IB VREF RELB_H

*------------------------------------------------------------------ supply switch
* 0.5 um long switch drops about 20 uV at 30 nA
xsw  top  RELB_H VDDA VDDA sg13_hv_pmos w=4u l=0.5u

*------------------------------------------------------------------ linear device, three units
xl1  VREF IB top  VDDA sg13_hv_pmos w=18.6u l=3.4u
xl2  VREF IB top  VDDA sg13_hv_pmos w=18.6u l=3.4u
xl3  VREF IB top  VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ saturated diode, five units
xs1  IB   IB VREF VDDA sg13_hv_pmos w=18.6u l=3.4u
xs2  IB   IB VREF VDDA sg13_hv_pmos w=18.6u l=3.4u
xs3  IB   IB VREF VDDA sg13_hv_pmos w=18.6u l=3.4u
xs4  IB   IB VREF VDDA sg13_hv_pmos w=18.6u l=3.4u
xs5  IB   IB VREF VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ dummies
xd1  VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u
xd2  VDDA VDDA VDDA VDDA sg13_hv_pmos w=18.6u l=3.4u

*------------------------------------------------------------------ power-down
* Both inputs of the loop pair must sleep at VSS, so VREF and the
* gate line are grounded while the supply switch is open
xg1  VREF RELB_H VSS VSS sg13_hv_nmos w=1u l=0.5u          $ small, it only holds a node at VSS
xg2  IB   RELB_H VSS VSS sg13_hv_nmos w=1u l=0.5u          $ as xg1
.ends mvx_phit
