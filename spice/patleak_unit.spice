.subckt patleak_unit SN PLATE VSS
* ACCESS DEVICE
* the memory's own access nfet and storage diffusion; off, so it only leaks
XN SN VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p pd=0.98u as=0.051p ps=0.98u

* STORAGE CAP
* 1.15 um square, the smallest that meets MIM.f (1.30 um2); its plate floats.
* The kit's cap_cmim, as drawn, so LVS matches it. The timer decks simulate the extracted
* core and set each unit's 55 mOhm series resistor to 1 kOhm, because 256 of them on the
* floating PLATE drift by round-off (bench/timer_fixture.spice).
XC PLATE SN cap_cmim w=1.15u l=1.15u
.ends patleak_unit
