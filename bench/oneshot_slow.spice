patleak one-shot under the comparator's slow FIRE edge of the cold corners

* FORCE
.param tmax=1u tramp=10u trise=70u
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

* FIRE
* Stands in for the comparator. FIRE is high through start-up, then rises twice over
* trise (the comparator's own FIRE has a 57 us 10-90% edge at ss_cold) and falls through
* its output stage once PRE has answered, as the comparator's does after the precharge.
* The node answered remembers PRE's pulse until the clear pulse before each event.
VRAMP ramp 0 pwl(0 1 122u 1 122.01u 0 200u 0 {200u+trise} 1 330u 1 330.01u 0
+ 350u 0 {350u+trise} 1 480u 1 480.01u 0)
VCLEAR clear 0 pwl(0 0 160u 0 160.1u 1 165u 1 165.1u 0 335u 0 335.1u 1 340u 1 340.1u 0)
CANSWERED answered 0 1p
BANSWERED 0 answered I = 2u * 0.5 * (1 + tanh((v(pre) - {vdd}/2) / 0.05)) * (1 - v(answered))
+ - 10u * v(clear) * v(answered)
BFIRE fire_src 0 V = {vdd} * v(ramp) * (1 - min(1, max(0, v(answered))))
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
XSWITCH sn pre_b vpre vpre sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VVPRE vpre_src 0 {vpre}
RVPRE vpre_src vpre 10k
CVPRE vpre 0 10p
CSN sn 0 5.1p

* PROBE
.csparam vsupply={vdd}
.csparam tmax={tmax}
.control
save v(pre) v(fire) i(vmeas)
tran 10n 500u 0 $&tmax
let converged = 0
if time[length(time)-1] ge 499.9u
  let converged = 1
end

* MEASURE
let vh = vsupply/2

* rising PRE edges in each event window
let high = v(pre) gt vh
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let stamp = time[1,n-1]
let rising = step gt 0.5
let in_first = (stamp gt 195u) * (stamp lt 345u)
let in_second = (stamp gt 345u) * (stamp lt 500u)
let pulses_first = mean(rising*in_first)*length(rising)
let pulses_second = mean(rising*in_second)*length(rising)
let pulses_per_fire = pulses_first
if pulses_second ne pulses_first
  let pulses_per_fire = -1
end

* FIRE's level when the one-shot answers
meas tran t_up when v(pre)=vh rise=1 from=199u
meas tran fire_at_pre find v(fire) at=$&t_up
let fire_at_pre_v = fire_at_pre

* charge of one slow event above the idle current
meas tran q_idle integ i(vmeas) from=150u to=198u
meas tran q_window integ i(vmeas) from=198u to=330u
let q_slow_pc = (q_window - q_idle*132u/48u)*1e12

print converged pulses_first pulses_second pulses_per_fire fire_at_pre_v q_slow_pc
.endc
.end
