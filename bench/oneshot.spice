patleak one-shot start-up, pulse and supply current

* FORCE
VSUPPLY supply 0 pwl(0 0 10u {vdd})
* 1 Ohm of ESR on the pin capacitor; without it ngspice stopped more often at latch flips
RSUPPLY supply vdd 10
CSUPPLY vdd supply_esr 1n
RESR supply_esr 0 1
VMEAS vdd dut_vdd 0

* stands in for patleak_bias: PTAT with the resistor spread, switched on after the ramp
VIBON ib_on 0 pwl(0 0 15u 0 20u 1)
BIB vdd ib I = v(ib_on) * (temper > 50 ? ({vdd} > 1.2 ? 3.6n : 2.3n) : (temper > 10 ? 2n : ({vdd} > 1.2 ? 1.85n : 1.2n)))

VRDYSRC rdy_src 0 pwl(0 0 40u 0 40.01u {vdd})
RRDYSRC rdy_src rdy_in 10k
XRDYDRV rdy rdy_in vdd 0 sg13g2_buf_1

* FIRE high through start-up, then two normal events that fall during the pulse
VFIRESRC fire_src 0 pwl(0 {vdd} 42u {vdd} 42.01u 0 200u 0 200.01u {vdd} 202u {vdd} 202.01u 0
+ 300u 0 300.01u {vdd} 302u {vdd} 302.01u 0)
RFIRESRC fire_src fire_in 10k
XFIREDRV fire_drv fire_in vdd 0 sg13g2_buf_1
* 1 MOhm and 0.5 pF give the 1 us edge of a starved comparator output
RFIRE fire_drv fire 1meg
CFIRE fire 0 0.5p

* DUT
XDUT fire rdy pre pre_b ib dut_vdd 0 patleak_oneshot

* loads: flop clock pins and the precharge switch
CPRE pre 0 20f
XPRELOAD pre_load pre vdd 0 sg13g2_buf_1
CPREB pre_b 0 10f
XSWITCH sn pre_b vpre vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
VVPRE vpre_src 0 {vpre}
RVPRE vpre_src vpre 10k
CVPRE vpre 0 10p
CSN sn 0 5p

* MEASURE
.csparam vdd={vdd}
.control
save v(pre) v(pre_b) v(rdy) v(fire) i(vmeas)
tran 10n 400u 0 5n

let vh = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd

* first pulse: PRE is held high until RDY, then ends after one width
meas tran t_rdy when v(rdy)=vh rise=1
meas tran pre_at_rdy find v(pre) at=40u
meas tran t_first_end when v(pre)=vh fall=1 from=40u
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
let pulses_idle = mean(rising*(stamp gt 41u)*(stamp lt 195u))*length(rising)

* supply current of the block alone, without IB
meas tran q_idle integ i(vmeas) from=150u to=195u
meas tran q_window integ i(vmeas) from=195u to=295u
let ivdd_idle_na = q_idle/45u*1e9
let ivdd_event_na = q_window/100u*1e9
let q_event_pc = (q_window - q_idle*100/45)*1e12

print first_pulse_us pre_at_rdy pulse_us fire_to_pre_us pulses_per_fire pulses_idle
print pre_rise_ns pre_fall_ns ivdd_idle_na ivdd_event_na q_event_pc
.endc
.end
