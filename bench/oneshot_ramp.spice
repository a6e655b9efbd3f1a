patleak one-shot through a slow supply ramp with the refresh logic on PRE

* FORCE
.param tmax=20u
.param ramp=1m
VSUPPLY supply 0 pwl(0 0 {ramp} {vdd})
RSUPPLY supply vdd 10
CSUPPLY vdd 0 1n
VMEAS vdd dut_vdd 0

* stands in for patleak_bias: IB_OS of each corner, starting late in the ramp
VIBON ib_on 0 pwl(0 0 {0.6*ramp} 0 {0.7*ramp} 1)
BIB vdd ib I = v(ib_on) * (temper > 50 ? ({vdd} > 1.2 ? 3.7n : 2.59n) : (temper > 10 ? 2n : ({vdd} > 1.2 ? 1.76n : 1.33n)))

* RDY low but weak through the ramp
VRDYSRC rdy_src 0 pwl(0 0 {ramp+30u} 0 {ramp+30.01u} {vdd})
RRDYSRC rdy_src rdy_in 10k
XRDYDRV rdy_drv rdy_in vdd 0 sg13g2_buf_1
RRDY rdy_drv rdy 100k

VFIRESRC fire_src 0 pwl(0 {vdd} {ramp+32u} {vdd} {ramp+32.01u} 0)
RFIRESRC fire_src fire_in 10k
XFIREDRV fire_drv fire_in vdd 0 sg13g2_buf_1
RFIRE fire_drv fire 1meg
CFIRE fire 0 0.5p

VRSTSRC rst_src 0 pwl(0 0 {ramp+35u} 0 {ramp+35.01u} {vdd})
RRSTSRC rst_src rst_in 10k
XRSTDRV rst_n rst_in vdd 0 sg13g2_buf_1

* DUT
XDUT fire rdy pre pre_b ib dut_vdd 0 patleak_oneshot

CPRE pre 0 20f
XPRELOAD pre_load pre vdd 0 sg13g2_buf_1
XCTRL pre 0 rst_n req miss vdd 0 patleak_ctrl
.include build/rtl/patleak_ctrl.spice
CPREB pre_b 0 10f
XSWITCH sn pre_b vpre vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
VVPRE vpre_src 0 {vpre}
RVPRE vpre_src vpre 10k
CVPRE vpre 0 10p
CSN sn 0 5p

* PROBE
.csparam vdd={vdd}
.csparam tmax={tmax}
.csparam ramp={ramp}
.control
save v(pre) v(pre_b) v(rdy) v(vdd)
let tend = ramp + 100u
tran 10n $&tend 0 $&tmax
let converged = 0
if time[length(time)-1] ge tend*0.9999
  let converged = 1
end

* MEASURE
let vh = vdd/2
let pre_gap = v(vdd) - v(pre)
let preb_level = v(pre_b)
let from_t = ramp*0.05
let to_t = ramp + 29u
meas tran ramp_pre_gap_max max pre_gap from=$&from_t to=$&to_t
meas tran ramp_preb_max max preb_level from=$&from_t to=$&to_t
meas tran t_rdy when v(rdy)=vh rise=1
meas tran t_first_end when v(pre)=vh fall=1 from=$&to_t
let first_pulse_us = (t_first_end - t_rdy)*1e6

print converged ramp_pre_gap_max ramp_preb_max first_pulse_us
.endc
.end
