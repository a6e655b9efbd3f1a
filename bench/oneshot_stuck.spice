patleak one-shot hold-off with FIRE stuck high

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

VFIRESRC fire_src 0 {vdd}
RFIRE fire_src fire 1meg
CFIRE fire 0 0.5p

* DUT
XDUT fire rdy pre pre_b ib dut_vdd 0 patleak_oneshot

CPRE pre 0 20f
XPRELOAD pre_load pre vdd 0 sg13g2_buf_1
CPREB pre_b 0 10f
* the core's precharge switch, as in patleak_core
XSWITCH sn pre_b vpre vpre sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VVPRE vpre_src 0 {vpre}
RVPRE vpre_src vpre 10k
CVPRE vpre 0 10p
CSN sn 0 5.1p

* PROBE
.csparam vsupply={vdd}
.csparam tmax={tmax}
.control
save v(pre) v(rdy)
tran 10n 420u 0 $&tmax
let converged = 0
if time[length(time)-1] ge 419.9u
  let converged = 1
end

* MEASURE
let vh = vsupply/2
meas tran t_end1 when v(pre)=vh fall=1 from=120u
meas tran t_start2 when v(pre)=vh rise=1 from=120u
meas tran t_end2 when v(pre)=vh fall=2 from=120u
meas tran t_start3 when v(pre)=vh rise=2 from=120u
let holdoff_us = (t_start2 - t_end1)*1e6
let holdoff2_us = (t_start3 - t_end2)*1e6
let pulse_us = (t_end2 - t_start2)*1e6
let train_period_us = (t_start3 - t_start2)*1e6

* rising PRE edges after RDY, over 300 us, against the count the period predicts
let high = v(pre) gt vh
let n = length(high)
let step = high[1,n-1] - high[0,n-2]
let stamp = time[1,n-1]
let in_window = (stamp gt 120u) * (stamp lt 420u)
let pulses_300us = mean((step gt 0.5)*in_window)*length(step)
let pulses_expected = 1 + floor((420u - t_start2)/(t_start3 - t_start2))

print converged pulse_us holdoff_us holdoff2_us train_period_us pulses_300us pulses_expected
.endc
.end
