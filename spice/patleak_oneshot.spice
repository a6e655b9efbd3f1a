.subckt patleak_oneshot FIRE RDY PRE PRE_B IB VDD VSS
* BIAS
* W/L of 0.015 gives the most VGS at nanoamps
XNDIODE IB IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNREF pbias IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPDIODE pbias pbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Both bias nodes carry 0.3 pF. Without it the drain overlap of a mirror device kicks them
* as its stage switches, which moves every other stage and stopped the transient.
XCIB IB VSS cap_cmim w=14u l=14u
XCPBIAS pbias VDD cap_cmim w=14u l=14u
CW_PBIAS pbias VSS 2f $ estimated wire load

* RDY INPUT
* lengthened instead of starved, because it must work before IB is there
XPRDY rdy_b RDY VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRDY rdy_b RDY VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* FIRE INPUT
* FIRE moves slowly both ways, so the first two stages are starved on both sides and the
* next two are lengthened. Every stage that moves slowly carries 37 fF, so the step control
* follows it.
XPFIRE1S fire_1_up pbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPFIRE1 fire_1 FIRE fire_1_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE1 fire_1 FIRE fire_1_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE1S fire_1_down IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCFIRE1 fire_1 VSS cap_cmim w=5u l=5u

XPFIRE2S fire_2_up pbias VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPFIRE2 fire_2 fire_1 fire_2_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE2 fire_2 fire_1 fire_2_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE2S fire_2_down IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCFIRE2 fire_2 VSS cap_cmim w=5u l=5u

XPFIRE3 fire_3 fire_2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE3 fire_3 fire_2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCFIRE3 fire_3 VSS cap_cmim w=5u l=5u
XPFIRE4 fire_4 fire_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNFIRE4 fire_4 fire_3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCFIRE4 fire_4 VSS cap_cmim w=5u l=5u
XPFIRE5 fire_5 fire_4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNFIRE5 fire_5 fire_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPFIRE6 fire_sharp fire_5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNFIRE6 fire_sharp fire_5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
CW_FIRE_SHARP fire_sharp VSS 1f $ estimated wire load

* START
* High while FIRE is up and the hold-off has run out. A transmission gate replaces a NAND,
* so no node is left between two off devices.
XPREADYB ready_b ready VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNREADYB ready_b ready VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSTARTPASS fire_sharp ready start VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPSTARTPASS fire_sharp ready_b start VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNSTARTOFF start ready_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_START start VSS 1f $ estimated wire load

* PULSE TIMER
* START empties the capacitor at once. It then charges from a starved source, and the pulse
* ends when it nears VDD. RDY low holds it empty, so PRE stays high without IB.
XPWIDTHS width_up pbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=3 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPWIDTH width start width_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH width start VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNWIDTHHOLD width rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH width VSS cap_cmim w=3.5u l=3.5u
CW_WIDTH width VSS 2f $ estimated wire load

* PULSE END DETECTOR
* Starved on the side of the slow edge, so the fast edge at the pulse start passes at once.
* The timing node drives small gates only, because nfet gates tunnel nanoamps when hot.
* The last stages are lengthened rather than starved: a wide mirror device here kicks IB or
* pbias through its drain overlap as it switches, which feeds back into its own current.
XPWIDTH1 width_1 width VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH1 width_1 width width_1_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH1S width_1_down IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH1 width_1 VSS cap_cmim w=5u l=5u

XPWIDTH2S width_2_up pbias VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPWIDTH2 width_2 width_1 width_2_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH2 width_2 width_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH2 width_2 VSS cap_cmim w=5u l=5u

XPWIDTH3 width_3 width_2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH3 width_3 width_2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH3 width_3 VSS cap_cmim w=5u l=5u
XPWIDTH4 width_4 width_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTH4 width_4 width_3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH4 width_4 VSS cap_cmim w=5u l=5u

* OUTPUT BUFFER
XPPULSE pulse width_4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNPULSE pulse width_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPPULSEB pulse_b pulse VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNPULSEB pulse_b pulse VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPPRE PRE pulse_b VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNPRE PRE pulse_b VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XPPREB PRE_B PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNPREB PRE_B PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
CW_PULSE_B pulse_b VSS 1f $ estimated wire load
CW_PRE PRE VSS 2f $ estimated wire load
CW_PREB PRE_B VSS 2f $ estimated wire load

* RECHARGE DELAY
* The hold-off timer is recharged only a few hundred nanoseconds after a pulse starts. At a
* restart the pulse starts while the hold-off detector is still switching, and recharging
* at once closes a loop of high gain through it that ngspice cannot solve.
XPDELAYS delay_up pbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=8 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPDELAY delay pulse_b delay_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNDELAY delay pulse_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCDELAY delay VSS cap_cmim w=5u l=5u

XPDELAY2 delay_2 delay VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNDELAY2 delay_2 delay delay_2_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNDELAY2S delay_2_down IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCDELAY2 delay_2 VSS cap_cmim w=5u l=5u

* HOLD-OFF TIMER
* charged by a starved source late in the pulse, emptied by a starved sink after it
XPHOLDS holdoff_up pbias VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPHOLD holdoff delay_2 holdoff_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD holdoff pulse_b holdoff_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDS holdoff_down IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD holdoff VSS cap_cmim w=3.5u l=3.5u
CW_HOLDOFF holdoff VSS 2f $ estimated wire load

* HOLD-OFF END DETECTOR
XPHOLD1S holdoff_1_up pbias VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=12 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPHOLD1 holdoff_1 holdoff holdoff_1_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD1 holdoff_1 holdoff VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD1 holdoff_1 VSS cap_cmim w=5u l=5u

XPHOLD2 holdoff_2 holdoff_1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD2 holdoff_2 holdoff_1 holdoff_2_down VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD2S holdoff_2_down IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCHOLD2 holdoff_2 VSS cap_cmim w=5u l=5u

XPHOLD3 holdoff_3 holdoff_2 VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD3 holdoff_3 holdoff_2 VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD3 holdoff_3 VSS cap_cmim w=5u l=5u
XPHOLD4 holdoff_4 holdoff_3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLD4 holdoff_4 holdoff_3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD4 holdoff_4 VSS cap_cmim w=5u l=5u
XPREADY ready holdoff_4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNREADY ready holdoff_4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_READY ready VSS 1f $ estimated wire load
.ends patleak_oneshot
