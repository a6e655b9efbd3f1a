patleak one-shot start-up, pulse and supply current

* FORCE
.param tmax=1u tramp=10u
VSUPPLY supply 0 pwl(0 0 {tramp} {vdd})
RSUPPLY supply vdd 10
CSUPPLY vdd 0 1n
VMEAS vdd dut_vdd 0

* stands in for patleak_bias: IB_OS of each corner, switched on after the ramp
VIBON ib_on 0 pwl(0 0 15u 0 20u 1)
BIB vdd ib I = v(ib_on) * (temper > 50 ? ({vdd} > 1.2 ? 3.7n : 2.59n) : (temper > 10 ? 2n : ({vdd} > 1.2 ? 1.76n : 1.33n)))

* RDY well after IB has settled
VRDYSRC rdy_src 0 pwl(0 0 120u 0 120.001u {vdd})
RRDYSRC rdy_src rdy 10k

* FIRE high through start-up, then two normal events that fall during the pulse
* 1 MOhm and 0.5 pF give the 1 us edge of a starved comparator output
VFIRESRC fire_src 0 pwl(0 {vdd} 122u {vdd} 122.01u 0 200u 0 200.01u {vdd} 202u {vdd} 202.01u 0
+ 300u 0 300.01u {vdd} 302u {vdd} 302.01u 0)
RFIRE fire_src fire 1meg
CFIRE fire 0 0.5p

* reset of the refresh logic, held low through the ramp
VRSTSRC rst_src 0 pwl(0 0 125u 0 125.001u {vdd})
RRSTSRC rst_src rst_n 10k

* DUT
XDUT fire rdy pre pre_b ib dut_vdd 0 patleak_oneshot

* loads: flop clock pins, the refresh logic and the precharge switch
CPRE pre 0 20f
XPRELOAD pre_load pre vdd 0 sg13g2_buf_1
XCTRL pre 0 rst_n rdy req miss vdd 0 patleak_ctrl
.include build/rtl/patleak_ctrl.spice
CPREB pre_b 0 10f
* the core's precharge switch, as in patleak_core
XSWITCH sn pre_b vpre vpre sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VVPRE vpre_src 0 {vpre}
RVPRE vpre_src vpre 10k
CVPRE vpre 0 10p

* SN of the replica, drained by 110 mV ahead of each normal event
CSN sn 0 5.1p
ISN sn 0 pwl(0 0 150u 0 150.1u 12.47n 195u 12.47n 195.1u 0 250u 0 250.1u 12.47n 295u 12.47n 295.1u 0)

* PROBE
.csparam vsupply={vdd}
.csparam tmax={tmax}
.csparam vprecharge={vpre}
.control
save v(pre) v(pre_b) v(rdy) v(fire) v(vdd) i(vmeas) v(xdut.ready) v(sn)
tran 10n 400u 0 $&tmax
let converged = 0
if time[length(time)-1] ge 399.9u
  let converged = 1
end

* MEASURE
let vh = vsupply/2
let vlo = 0.1*vsupply
let vhi = 0.9*vsupply

* PRE follows VDD through the ramp and is held high until RDY
let pre_gap = v(vdd) - v(pre)
meas tran ramp_gap_max max pre_gap from=1u to=119u
meas tran pre_at_5us find v(pre) at=5u
meas tran vdd_at_5us find v(vdd) at=5u

* first pulse: ends one width after RDY
meas tran t_rdy when v(rdy)=vh rise=1
meas tran pre_at_rdy find v(pre) at=120u
meas tran t_first_end when v(pre)=vh fall=1 from=120u
let first_pulse_us = (t_first_end - t_rdy)*1e6

* pulse width and edges of the first normal event
meas tran t_up when v(pre)=vh rise=1 from=199u
meas tran t_down when v(pre)=vh fall=1 from=199u
let pulse_us = (t_down - t_up)*1e6
meas tran pre_rise trig v(pre) val=vlo rise=1 from=199u targ v(pre) val=vhi rise=1 from=199u
meas tran pre_fall trig v(pre) val=vhi fall=1 from=199u targ v(pre) val=vlo fall=1 from=199u
let pre_rise_ns = pre_rise*1e9
let pre_fall_ns = pre_fall*1e9
meas tran t_fire when v(fire)=vh rise=1 from=199u
let fire_to_pre_us = (t_up - t_fire)*1e6
meas tran preb_fall trig v(pre_b) val=vhi fall=1 from=199u targ v(pre_b) val=vlo fall=1 from=199u
meas tran preb_rise trig v(pre_b) val=vlo rise=1 from=199u targ v(pre_b) val=vhi rise=1 from=199u
let preb_rise_ns = preb_rise*1e9
let preb_fall_ns = preb_fall*1e9

* SN against VPRE as the pulse ends
meas tran sn_start find v(sn) at=$&t_up
meas tran sn_end find v(sn) at=$&t_down
let sn_drop_mv = (vprecharge - sn_start)*1e3
let shortfall_mv = (vprecharge - sn_end)*1e3

* rising PRE edges in each event window
let high = v(pre) gt vh
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let stamp = time[1,n-1]
let rising = step gt 0.5
let in_first = (stamp gt 195u) * (stamp lt 295u)
let in_second = (stamp gt 295u) * (stamp lt 400u)
let pulses_first = mean(rising*in_first)*length(rising)
let pulses_second = mean(rising*in_second)*length(rising)
let pulses_per_fire = pulses_first
if pulses_second ne pulses_first
  let pulses_per_fire = -1
end
let pulses_idle = mean(rising*(stamp gt 121u)*(stamp lt 195u))*length(rising)

* supply current of the block alone, without IB
* The idle window starts once the first pulse's hold-off has ended, which at ss_cold is
* only a few microseconds before the first normal event.
meas tran t_first_ready when v(xdut.ready)=vh rise=1 from=121u
let idle_from = t_first_ready + 2u
let idle_span = 198u - idle_from
meas tran q_idle integ i(vmeas) from=$&idle_from to=198u
meas tran q_window integ i(vmeas) from=198u to=298u
let ivdd_na = q_idle/idle_span*1e9
let ivdd_event_na = q_window/100u*1e9
let q_event_pc = (q_window - q_idle*100u/idle_span)*1e12

* hold-off of the first normal event, from the end of its pulse to the rise of READY
meas tran t_ready when v(xdut.ready)=vh rise=1 from=$&t_down
let holdoff_us = (t_ready - t_down)*1e6

* time points the solver spends on one event, from FIRE's rise to the end of the hold-off
meas tran t_fire_start when v(fire)=vlo rise=1 from=199u
let in_event = (time ge t_fire_start) * (time le t_ready)
let event_points = mean(in_event)*length(in_event)

print converged first_pulse_us pre_at_rdy pulse_us fire_to_pre_us pulses_per_fire pulses_idle
print ramp_gap_max pre_at_5us vdd_at_5us
print pre_rise_ns pre_fall_ns holdoff_us ivdd_na ivdd_event_na q_event_pc
print preb_rise_ns preb_fall_ns sn_drop_mv shortfall_mv event_points
.endc
.end
