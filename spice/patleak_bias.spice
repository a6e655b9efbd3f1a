.subckt patleak_bias IB_COMP IB_OS RDY VTH VDD VSS

* NMOS PAIR
* every unit is 0.5/20, W/L 0.025, so the pair stays in saturation in weak inversion. Each
* branch carries half the first cut's current, and the longer units keep VGS near the first cut's.
XN1 NB NB VSS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* K = 8 separate units
XN2_1 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_2 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_3 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_4 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_5 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_6 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_7 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XN2_8 PB NB RS VSS sg13_lv_nmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* DEGENERATION
* 40 legs of 131 um. Twice the first cut's resistor halves each branch, which now has four
* PMOS units instead of eight, so a unit and the outputs keep their currents.
XR RS VSS VSS rhigh w=0.5u l=131u b=39

* PMOS MIRROR
* 1 nA units at tt, four a branch
XP1_1 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_2 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_3 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1_4 NB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_1 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_2 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_3 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2_4 PB PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
XCSU KICK VDD cap_cmim w=11.5u l=11.5u ; start-up kick, about 0.2 pF
XNS PB KICK NB VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNK KICK NB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* UNIT SINK REFERENCE
XPU UNIT PB VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNU UNIT UNIT VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SUPPLY REPLICA
* XNREP leaves saturation once DROP, one body-biased nfet VGS below VDD, comes within a few
* Vt of TAIL, one nfet VGS below VTH. The two VGS track over process and temperature, so the
* rise sits at VTH + 0.18 to 0.21 V at every corner. A pfet diode in place of XNLOAD would
* add its VSG to the threshold and swing it by 150 mV with the pfet against nfet skew.
* The gate stays on VTH: at 0.85 V the rise is still under 1.06 V, and the comparator
* fails safe for any VTH above SN.
XNTAIL TAIL UNIT VSS VSS sg13_lv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNREF VDD VTH TAIL VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XNREP DROP VTH TAIL VSS sg13_lv_nmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XNLOAD LOAD VDD DROP VSS sg13_lv_nmos w=0.15u l=150u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; sets the offset above VTH
* W/L 1 keeps XNLOAD saturated at fs_hot and the diode's VSD above 2 Vt at ff_hot
XPLOAD LOAD LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Holds LOAD when VDD drops fast, so the copies turn off within microseconds of a brown-out
* instead of waiting for the diode's nanoamps to discharge their gates. Its lag on a 1 ms
* ramp is about 40 pA, a tenth of one copy's current at the trip.
XCLOAD LOAD VSS cap_cmim w=4.5u l=4.5u ; about 30 fF

* LEVEL COMPARISON
* Four copies of XNREP's current against a sink of the tail's own size, six copies while
* FAULT is low. SENSE rises once XNREP carries half of its share of the tail and falls below
* a third of it. Sink and tail are the same device, so a saturated replica still wins by a
* factor of two under mismatch.
XPCOPY_1 SENSE LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPCOPY_2 SENSE LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPCOPY_3 SENSE LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPCOPY_4 SENSE LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPEXTRA_1 EXTRA LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPEXTRA_2 EXTRA LOAD VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPEXTRASW SENSE FAULT EXTRA VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; long, as at minimum length it leaks 0.17 nA at ff_hot
XNSINK SENSE UNIT VSS VSS sg13_lv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* FAULT
* One-sided stages: an unstarved switch against a unit sink. The steady ready state draws
* nothing, a slow input costs at most the unit, and no series node is left between the two.
XPFAULT FAULT SENSE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNFAULT FAULT UNIT VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* READY TIMER
* A PB copy charges TIMER once FAULT has fallen, so RDY follows only after the bias has
* delivered C*V of its own current (about 0.15 to 0.35 ms), and never while the bias is
* stalled. The charge is switched off while FAULT is high: below 0.45 V at ss_cold the
* reset alone is too weak to hold TIMER.
XPCHARGESW CHARGE FAULT VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPCHARGE TIMER PB CHARGE VDD sg13_lv_pmos w=1u l=10u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNRESET TIMER FAULT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCT TIMER VSS cap_cmim w=11.5u l=11.5u ; sets the ready delay, about 0.2 pF
* pulls TIMER the rest of the way once WAIT falls, so it crosses the threshold only once
XPLATCH TIMER WAIT VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* WAIT
XPWAIT WAIT TIMER VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNWAIT WAIT UNIT VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT
* The long, weak pull-up keeps RDY low below a 0.3 V supply, where WAIT is not yet driven,
* and bounds the crowbar current while WAIT falls to under 1 uA.
* nfet switches in this block are at minimum length: at ff_hot a 1 um nfet leaks more than ten
* times as much.
XPRDY RDY WAIT VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRDY RDY WAIT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* WIRE LOAD
CW_PB PB VSS 10f ; estimated wire load
CW_NB NB VSS 5f ; estimated wire load
CW_KICK KICK VSS 2f ; estimated wire load
CW_UNIT UNIT VSS 2f ; estimated wire load
CW_TAIL TAIL VSS 2f ; estimated wire load
CW_DROP DROP VSS 2f ; estimated wire load
CW_LOAD LOAD VSS 2f ; estimated wire load
CW_EXTRA EXTRA VSS 2f ; estimated wire load
CW_SENSE SENSE VSS 2f ; estimated wire load
CW_FAULT FAULT VSS 2f ; estimated wire load
CW_TIMER TIMER VSS 2f ; estimated wire load
CW_WAIT WAIT VSS 2f ; estimated wire load
CW_RDY RDY VSS 2f ; estimated wire load
.ends patleak_bias
