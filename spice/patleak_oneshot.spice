.subckt patleak_oneshot FIRE RDY PRE PRE_B IB VDD VSS
* BIAS
XNDIODE IB IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* RDY INPUT
* The pull-up is lengthened, because RDY may move slowly and IB may not be there yet.
* The pull-down is short: a long nfet gate at VDD tunnels nanoamps when hot.
XPRDY rdy_b RDY VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRDY rdy_b RDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_RDY_B rdy_b VSS 1f $ estimated wire load

* PULSE LATCH
* The latch node is low through the pulse. FIRE and READY pull it low against a weak
* keeper, so a slow FIRE costs only the keeper's current. The keeper is weak through a
* long device that is always on. Switched at its own gate, that device's channel charge
* kicked the latch 0.4 V below VSS at every fall of PRE.
XNSET latch FIRE set_mid VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
* the pulse itself completes the set while READY is still high
XNSETPULSE latch pulse set_mid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETREADY set_mid ready VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNFORCE latch rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKEEPLONG keep_up VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPKEEP latch PRE keep_up VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* The low keeper is starved, so the collapsing pulse timer lifts the latch without a
* fight. The latch drives only gates whose current is limited.
XNKEEP latch pulse keep_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNKEEPS keep_foot IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPRELEASE latch width VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_LATCH latch VSS 1f $ estimated wire load

* PULSE
* Starved at the foot, so the latch's slow start under a slow FIRE draws only IB, and the
* pulse rises once the latch is about a threshold below VDD. At the end of the pulse the
* end detector cuts the pull-up before the latch rises, and the risen latch then pulls
* the pulse down at full strength.
XPPULSEEN pulse_up pulse_end VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPPULSE pulse latch pulse_up VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNPULSE pulse latch pulse_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNPULSES pulse_foot IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRESET pulse latch reset_mid VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRESETEND reset_mid pulse_end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_PULSE pulse VSS 1f $ estimated wire load

* OUTPUT
XPPREB PRE_B pulse VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNPREB PRE_B pulse VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPPRE PRE PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNPRE PRE PRE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
CW_PRE PRE VSS 2f $ estimated wire load
CW_PREB PRE_B VSS 2f $ estimated wire load

* PULSE TIMER
* Held at VDD between pulses and while RDY is low, and discharged by half IB through the
* pulse. The end detector and the stacked pull-down it drives collapse the timer over
* some tens of nanoseconds.
* Warning: the collapse is slowed for the simulator, not for the circuit. A loop of short
* devices snaps within one time step, and with the tolerances of signoff/patleak.toml
* 3 to 6 of 6 perturbed ss_cold runs still stopped on a NaN of the kit's PSP model, where
* this one ran 30 of 30. Take it back to short devices once the model stops doing that.
XPWIDTHPRE width PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPWIDTHRDY width RDY VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHON width PRE width_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHRDY width_1 RDY width_2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHS1 width_2 IB width_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHS2 width_3 IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHFAST width_2 pulse_end width_fast VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHFAST2 width_fast pulse_end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH width VSS cap_cmim w=1.6u l=1.6u
CW_WIDTH width VSS 1f $ estimated wire load

* END DETECTOR
XPEND pulse_end width VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDS pulse_end IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=2 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* held low while RDY is low, since IB may not be there to do it
XNENDRDY pulse_end rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_PULSE_END pulse_end VSS 1f $ estimated wire load

* HOLD-OFF TIMER
* Charged through the pulse, then emptied by a quarter of IB, so the hold-off (about 5 us at
* ff_hot, 21 us at ss_cold) outlasts the comparator's recovery and stays well inside the
* shortest period (about 12 us at ff_hot). The pull-down that READY
* adds is a pair of short devices, since one long nfet leaks as much as the timer's sink
* when hot.
XPHOLDCHG holdoff PRE_B VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDS1 holdoff IB holdoff_1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDS2 holdoff_1 IB holdoff_2 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDS3 holdoff_2 IB holdoff_3 VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDS4 holdoff_3 IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDFAST holdoff ready holdoff_fast VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDFAST2 holdoff_fast ready VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD holdoff VSS cap_cmim w=2.15u l=2.15u
CW_HOLDOFF holdoff VSS 1f $ estimated wire load

* READY
* low through the pulse and the hold-off; the hold-off leg is starved by IB
XPREADYPRE ready_up PRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPREADY ready holdoff ready_up VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNREADYPRE ready PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNREADY ready holdoff ready_foot VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNREADYS ready_foot IB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 m=4 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_READY ready VSS 1f $ estimated wire load
.ends patleak_oneshot
