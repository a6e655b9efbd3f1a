* patleak replica unit: one storage node with a floating plate
.subckt patleak_unit SN PLATE VSS
* ACCESS DEVICE
* the memory's own access nfet and storage diffusion; off, so it only leaks
XN SN VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p pd=0.98u as=0.051p ps=0.98u
* STORAGE CAP
* 1.15 um square, the smallest that meets MIM.f (1.30 um2); its plate floats.
* Written as the kit's bare core capacitor, without cap_cmim's 55 mOhm series resistor:
* 256 of those resistors on the floating PLATE drift numerically and drag SN up.
* The element takes w and l as plain micrometres.
CC PLATE SN cmim_core w=1.15 l=1.15
.ends patleak_unit
