patleak bias ready through a brown-out
.param tramp=10u tdip=1m vdip=0.6 tedge=1u thold=50u
.param tback={tdip+tedge+thold} tstop={tback+tedge+1.5m}

* FORCE
* power-up, then the supply falls to vdip for thold and returns, with 1 us edges
VSUP sup 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vdip} {tback} {vdip} {tback+tedge} {vdd})
RSUP sup vdd_pin 10
CSUP vdd_pin 0 1n
VVTH vth_source 0 {vth}
RVTH vth_source vth_pin 10k
CVTH vth_pin 0 10p

* DUT
XB ib_comp ib_os rdy vth_pin vdd_pin 0 patleak_bias

* LOAD
XLC ib_comp ib_comp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLO ib_os ib_os 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
CL_RDY rdy 0 5f

* MEASURE
* rdy_fall_us from the start of the dip, rdy_dip_mv at its end and rdy_return_ms from the
* end of the supply's return
.csparam tdip={tdip}
.csparam tback={tback}
.csparam tedge={tedge}
.csparam tstop={tstop}
.control
save v(vdd_pin) v(rdy)
tran 0.1u $&tstop 0 10u
let points = length(time)
let rdy_mid = v(rdy) - v(vdd_pin)/2
let t_restored = tback + tedge
meas tran t_first when rdy_mid=0 rise=1
meas tran t_fall when rdy_mid=0 fall=1 from=$&tdip
meas tran t_again when rdy_mid=0 rise=1 from=$&tback
meas tran rdy_dip find v(rdy) at=$&tback
let rdy_first_ms = 1e3*t_first
let rdy_fall_us = 1e6*(t_fall - tdip)
let rdy_dip_mv = 1e3*rdy_dip
let rdy_return_ms = 1e3*(t_again - t_restored)
print points rdy_first_ms rdy_fall_us rdy_dip_mv rdy_return_ms
.endc
.end
