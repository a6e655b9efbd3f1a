.subckt patleak_bias IB_COMP IB_OS RDY VDD VSS

* NMOS PAIR
* every unit is 0.5/10, W/L 0.05, so the pair stays in saturation in weak inversion
XN1 NB NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* K = 8 separate units
XN2_1 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_2 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_3 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_4 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_5 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_6 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_7 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_8 PB NB RS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DEGENERATION
* 20 legs of 131 um
XR RS VSS VSS rhigh w=0.5u l=131u b=19

* PMOS MIRROR
* 1 nA units, eight a branch
XP1_1 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_2 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_3 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_4 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_5 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_6 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_7 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_8 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_1 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_2 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_3 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_4 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_5 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_6 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_7 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_8 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUTS
XPC_1 IB_COMP PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC_2 IB_COMP PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC_3 IB_COMP PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC_4 IB_COMP PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPC_5 IB_COMP PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPO_1 IB_OS PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPO_2 IB_OS PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* START-UP
* KICK follows VDD through XCSU during a supply ramp and turns on XNS, which bridges PB to NB.
* Once the loop runs, XNK empties KICK and then carries no current.
XCSU KICK VDD cap_cmim w=11.5u l=11.5u
XNS PB KICK NB VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK KICK NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* RAMP DETECTOR
* SLEW follows VDD one PMOS diode down, so XCR draws C dV/dt through XPRD, about 1 nA at
* 1 V/ms. Eight copies hold RAMP up against a quarter-unit nfet sink while VDD rises.
* Once VDD stops, the diode current decays as C n Vt / t and RAMP falls about 0.15 ms later.
XCR SLEW VSS cap_cmim w=26u l=26u
XPRD SLEW SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_1 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_2 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_3 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_4 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_5 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_6 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_7 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_8 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNRS_1 RAMP NB SK_1 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNRS_2 SK_1 NB SK_2 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNRS_3 SK_2 NB SK_3 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNRS_4 SK_3 NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* QUIET DETECTOR
* The switch is short and stacked, because a long lv nfet leaks about 1 nA at ff_hot with
* its gate at VSS, as much as the pull-up.
XNQ_1 QUIET RAMP QN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNQ_2 QN RAMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPQ QUIET PB VDD VDD sg13_lv_pmos w=0.15u l=1.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* OUTPUT STAGE
* Below about 0.3 V of VDD a PMOS is far weaker than the nfets beside it, so every
* pull-down that should be off early is short and stacked, and the RDY pull-up is weak.
XPB RDYB QUIET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB_1 RDYB QUIET BN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNB_2 BN QUIET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNY_1 RDY RDYB YN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNY_2 YN RDYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPY RDY RDYB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* RAMP holds RDY down as well while VDD rises.
XNE_1 RDY RAMP EN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNE_2 EN RAMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WIRE LOAD
CW_PB PB VSS 10f ; estimated wire load
CW_NB NB VSS 5f ; estimated wire load
CW_KICK KICK VSS 2f ; estimated wire load
CW_SLEW SLEW VSS 2f ; estimated wire load
CW_RAMP RAMP VSS 2f ; estimated wire load
CW_QUIET QUIET VSS 2f ; estimated wire load
CW_RDYB RDYB VSS 2f ; estimated wire load
CW_RDY RDY VSS 2f ; estimated wire load
.ends patleak_bias
