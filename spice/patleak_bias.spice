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
* SLEW follows VDD one PMOS diode down, so XCR draws C dV/dt through XPRD while VDD
* rises, about 1 nA at 1 V/ms. Once VDD stops, the diode current decays as C n Vt / t.
XCR SLEW VSS cap_cmim w=26u l=26u ; about 1 pF
XPRD SLEW SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* eight copies into an nfet diode
XPRS_1 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_2 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_3 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_4 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_5 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_6 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_7 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPRS_8 RAMP SLEW VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNRD RAMP RAMP VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* QUIET DETECTOR
* QUIET rises once the copied ramp current falls below two PMOS units, about 0.15 ms after
* VDD stops at tt. At ff_hot XNQ still leaks about 1 nA with RAMP at VSS, against 3.7 nA
* from XPQ.
XNQ QUIET RAMP VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPQ_1 QUIET PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPQ_2 QUIET PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* XCQ slows QUIET enough for the transient step control to follow it. A comparison node of
* a few femtofarads between two current sources stalled ngspice at TMAX of 20 us.
XCQ QUIET VSS cap_cmim w=8.2u l=8.2u

* OUTPUT STAGE
* Single short pull-downs and a weak RDY pull-up keep RDY low below 0.3 V of VDD. Stacked
* nfets would leak less at ff_hot, but their floating middle node also stalled the transient.
* XNB is the only nfet gate on QUIET and tunnels below 0.1 nA.
XPB RDYB QUIET VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB RDYB QUIET VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNY RDY RDYB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPY RDY RDYB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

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
