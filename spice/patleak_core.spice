.subckt patleak_core SN VPRE VTH PRE_B FIRE IB VDD VSS
* REPLICA
XARRAY SN PLATE VSS patleak_array

* COMPARATOR
XCOMP SN VTH FIRE IB VDD VSS patleak_comp

* PRECHARGE SWITCH
* nwell on VPRE, so no junction on SN is forward biased while VDD is still ramping
XSW SN PRE_B VPRE VPRE sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p pd=1.68u as=0.17p ps=1.68u
.ends patleak_core
