.subckt patleak_comp INP INM FIRE IB VDD VSS
* BIAS
* long and narrow, so the nanoamp mirrors sit well above their low threshold and stay saturated
XM0 IB IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
* narrower than XM0 because long-channel DIBL adds about 20% at the tail's VDS
XM3 TAIL IB VSS VSS sg13_lv_nmos w=0.42u l=10u ng=1 ad=0.1428p pd=1.52u as=0.1428p ps=1.52u

* INPUT PAIR
* 20 um2 each for offset, at W/L 0.2 so VGS stays near 0.2 V. The gate current grows with the
* channel charge, about I*L^2, so a longer pair costs femtoamps from SN (0.28 pA at L 28 um and
* ss_cold, against 0.035 pA here).
XM1 FIRST INP TAIL VSS sg13_lv_nmos w=2u l=10u ng=2 ad=0.38p pd=2.76u as=0.68p ps=5.36u
XM2 MIRROR INM TAIL VSS sg13_lv_nmos w=2u l=10u ng=2 ad=0.38p pd=2.76u as=0.68p ps=5.36u

* LOAD
* 8 um2 each for offset. At W/L 0.4 the mirror's VSG leaves the pair saturated down to a 0.85 V
* supply at fs_hot. W/L 0.1 at the same area gave the same offset and needed 0.9 V.
XM4 MIRROR MIRROR VDD VDD sg13_lv_pmos w=1.8u l=4.5u ng=2 ad=0.342p pd=2.56u as=0.612p ps=4.96u
XM5 FIRST MIRROR VDD VDD sg13_lv_pmos w=1.8u l=4.5u ng=2 ad=0.342p pd=2.56u as=0.612p ps=4.96u

* CLAMP
* Eight diode-connected units in series hold FIRST just below the second stage's trip while
* INP is above INM. XM7 is three of the same units in parallel, so it carries 24 times the
* clamp's current at every corner, which sets the first stage's gain at the trip between
* 10 and 14.
XM6A CLAMP1 FIRST VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6B CLAMP2 FIRST CLAMP1 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6C CLAMP3 FIRST CLAMP2 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6D CLAMP4 FIRST CLAMP3 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6E CLAMP5 FIRST CLAMP4 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6F CLAMP6 FIRST CLAMP5 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6G CLAMP7 FIRST CLAMP6 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM6H FIRST FIRST CLAMP7 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u

* TRIP ADVANCE
* The comparator trips late by an amount that grows with the decay slope, and the slope is set
* by the replica's leakage. XM13 is 32 copies of the storage node's access device, off and each
* with the cell's own drain, so its leakage follows the replica's over process and temperature.
* A quarter of it is fed into FIRST and trips the comparator early by about the lag: 11 mV at
* ff_hot, 5 mV at fs_hot, 0.2 mV at tt and nothing at the cold corners. XM12 holds the copies'
* drain near VTH, as SN is, instead of near VDD.
XM12 LEAK INM SENSE VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM13 SENSE VSS VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 ad=1.632p pd=31.36u as=1.632p ps=31.36u
XM14 LEAK LEAK VDD VDD sg13_lv_pmos w=1.2u l=1u ng=4 ad=0.228p pd=2.72u as=0.318p ps=3.92u
XM15 FIRST LEAK VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u

* SECOND STAGE
XM7 SECOND FIRST VDD VDD sg13_lv_pmos w=0.9u l=0.3u ng=3 ad=0.216p pd=2.64u as=0.216p ps=2.64u
* about 0.75 IB at a VDS near VDD
XM8 SECOND IB VSS VSS sg13_lv_nmos w=0.5u l=24u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u

* OUTPUT
* Starved at the foot, so SECOND's slow fall draws at most IB. The strong pull-up answers
* about 0.2 V below VDD.
XM9 FIRE SECOND VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p pd=1.28u as=0.102p ps=1.28u
XM10 FIRE SECOND FOOT VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p pd=0.98u as=0.051p ps=0.98u
XM11 FOOT IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
.ends patleak_comp
