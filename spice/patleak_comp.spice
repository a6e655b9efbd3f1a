.subckt patleak_comp INP INM FIRE IB VDD VSS
* BIAS
* long and narrow, so the nanoamp mirrors sit well above their low threshold and stay saturated
XM0 IB IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u

* INPUT PAIR
* 20 um2 each for offset, at W/L 0.2 so VGS stays near 0.2 V. The gate current grows with the
* channel charge, about I*L^2, so a longer pair or a series stack would cost femtoamps from SN.
XM1 FIRST INP TAIL VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
XM2 MIRROR INM TAIL VSS sg13_lv_nmos w=2u l=10u ng=1 ad=0.68p pd=4.68u as=0.68p ps=4.68u
* narrower than XM0 because long-channel DIBL adds about 20% at the tail's VDS
XM3 TAIL IB VSS VSS sg13_lv_nmos w=0.42u l=10u ng=1 ad=0.1428p pd=1.52u as=0.1428p ps=1.52u

* LOAD
* the diode is wider than the output by the clamp's share at balance
XM4 MIRROR MIRROR VDD VDD sg13_lv_pmos w=4.4u l=2u ng=1 ad=1.496p pd=9.48u as=1.496p ps=9.48u
XM5 FIRST MIRROR VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p pd=8.68u as=1.36p ps=8.68u

* CLAMP
* Weak diode on FIRST. It holds the idle level about 170 mV below the trip point instead of
* near TAIL, so a slow input reaches the trip with little charge moved. It also sets the
* first-stage gain at the trip to between 4 (ff_hot) and 8 (ss_cold).
XM6 FIRST FIRST VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
CW_FIRST FIRST VSS 1f $ estimated wire load

* SECOND STAGE
* trips a little before FIRST reaches MIRROR, which offsets part of the delay at the fast slopes
XM7 SECOND FIRST VDD VDD sg13_lv_pmos w=1.6u l=0.36u ng=1 ad=0.544p pd=3.88u as=0.544p ps=3.88u
* near IB despite W 0.25, from the narrow-width effect
XM8 SECOND IB VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1 ad=0.085p pd=1.18u as=0.085p ps=1.18u
CW_SECOND SECOND VSS 1f $ estimated wire load

* GAIN CHAIN
* Three inverters, each starved at the foot by an IB mirror, take the edge from gain alone.
* A slowly moving input draws at most the foot current, and with no feedback there is no fold
* for the transient solver to jump. The strong pull-ups trip near VDD - 0.3 V, so the starved
* falling edges travel only a few hundred millivolts before the next stage answers.
XM9 THIRD SECOND VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM10 THIRD SECOND FOOT3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
* three times IB, so THIRD falls from VDD fast enough
XM11 FOOT3 IB VSS VSS sg13_lv_nmos w=1.5u l=10u ng=1 ad=0.51p pd=3.68u as=0.51p ps=3.68u
CW_THIRD THIRD VSS 1f $ estimated wire load

XM12 FOURTH THIRD VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM13 FOURTH THIRD FOOT4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM14 FOOT4 IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
CW_FOURTH FOURTH VSS 1f $ estimated wire load

XM15 FIRE FOURTH VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM16 FIRE FOURTH FOOT5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM17 FOOT5 IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
CW_FIRE FIRE VSS 1f $ estimated wire load
.ends patleak_comp
