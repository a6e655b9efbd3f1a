.subckt patleak_oneshot FIRE RDY PRE PRE_B IB VDD VSS
* BIAS
* W/L of 0.05 keeps the diode in saturation at nanoamps
XNDIODE IB IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNREF pbias IB VSS VSS sg13_lv_nmos w=0.25u l=10u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
XPDIODE pbias pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RDY INPUT
* lengthened instead of starved, because it must work before IB is there
XPRDY rdy_b RDY VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNRDY rdy_b RDY VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* SET LATCH
* Each latch rests with x high and y low, held by starved keepers that carry no current at the
* rails. A starved pull on x flips it, and the strong pair then regenerates, so y has a sharp
* edge. The next latch in the ring resets it with strong devices.
XNSETREGEN set_x set_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPSETREGEN set_y set_x VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPSETKEEP set_xkeep pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPSETKEEPSW set_x set_y set_xkeep VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETKEEPSW set_y set_x set_ykeep VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETKEEP set_ykeep IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNSETTRIG set_sink FIRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETSINK set_x IB set_sink VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPSETRESET set_x end_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETRESET set_y end_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* held set while RDY is low
XPSETFORCE set_y RDY VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNSETFORCE set_x rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_SETX set_x VSS 3f  $ estimated wire load
CW_SETY set_y VSS 3f  $ estimated wire load

* PULSE TIMER
XPWIDTHSRC width_src pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPWIDTHSW width set_x width_src VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHCLR width set_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNWIDTHHOLD width rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCWIDTH width VSS cap_cmim w=2.7u l=2.7u

* END LATCH
XNENDREGEN end_x end_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPENDREGEN end_y end_x VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPENDKEEP end_xkeep pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPENDKEEPSW end_x end_y end_xkeep VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDKEEPSW end_y end_x end_ykeep VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDKEEP end_ykeep IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* long device, so the trip sits near threshold
XNENDTRIG end_x width end_sink VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDSINK end_sink IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPENDRESET end_x arm_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDRESET end_y arm_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* held idle while RDY is low
XPENDFORCE end_x RDY VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNENDFORCE end_y rdy_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
CW_ENDX end_x VSS 3f  $ estimated wire load
CW_ENDY end_y VSS 3f  $ estimated wire load

* HOLD-OFF TIMER
XPHOLDSRC hold_src pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPHOLDSW holdoff end_x hold_src VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNHOLDCLR holdoff end_x VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCHOLD holdoff VSS cap_cmim w=5u l=5u

* ARM LATCH
XNARMREGEN arm_x arm_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPARMREGEN arm_y arm_x VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPARMKEEP arm_xkeep pbias VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPARMKEEPSW arm_x arm_y arm_xkeep VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNARMKEEPSW arm_y arm_x arm_ykeep VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNARMKEEP arm_ykeep IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNARMTRIG arm_x holdoff arm_sink VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNARMSINK arm_sink IB VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPARMRESET arm_x set_x VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNARMRESET arm_y set_y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
CW_ARMX arm_x VSS 3f  $ estimated wire load
CW_ARMY arm_y VSS 3f  $ estimated wire load

* OUTPUT BUFFER
* unstarved, because set_y only moves by regeneration
XNBUF pre_n set_y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPBUF pre_n set_y VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNPRE PRE pre_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPPRE PRE pre_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNPREB PRE_B PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPPREB PRE_B PRE VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
CW_PRE PRE VSS 2f  $ estimated wire load
CW_PREB PRE_B VSS 2f  $ estimated wire load
.ends patleak_oneshot
