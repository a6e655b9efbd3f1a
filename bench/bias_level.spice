patleak bias supply thresholds on a slow ramp up and down
.param vstart=0.6 vtop=1.32 slew=100 tstart=10u thold=0.3m
.param tup={tstart+thold} ttop={tup+(vtop-vstart)/slew} tdown={ttop+0.5m} tend={tdown+(vtop-vstart)/slew}

* FORCE
* 0.1 V/ms from 0.6 V to 1.32 V and back at every corner, so both thresholds are crossed
* whatever the corner's own supply
VSUP sup 0 pwl(0 0 {tstart} {vstart} {tup} {vstart} {ttop} {vtop} {tdown} {vtop} {tend} {vstart})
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
* The thresholds are read where the detector's FAULT crosses half the supply. RDY follows
* the rising one after the ready timer and the falling one at once.
.csparam tup={tup}
.csparam ttop={ttop}
.csparam tend={tend}
.control
save v(vdd_pin) v(rdy) v(xb.fault)
tran 1u $&tend 0 10u
let points = length(time)
let fault_mid = v(xb.fault) - v(vdd_pin)/2
let rdy_mid = v(rdy) - v(vdd_pin)/2
meas tran t_rise when fault_mid=0 fall=last from=$&tup to=$&ttop
meas tran t_fall when fault_mid=0 rise=1 from=$&ttop
meas tran rise_v find v(vdd_pin) at=$&t_rise
meas tran fall_v find v(vdd_pin) at=$&t_fall
let hysteresis_mv = 1e3*(rise_v - fall_v)
meas tran t_rdy_rise when rdy_mid=0 rise=last from=$&tup to=$&ttop
meas tran t_rdy_fall when rdy_mid=0 fall=1 from=$&ttop
meas tran rdy_rise_v find v(vdd_pin) at=$&t_rdy_rise
meas tran rdy_fall_v find v(vdd_pin) at=$&t_rdy_fall
meas tran rdy_early max v(rdy) from=0 to=$&tup
let rdy_early_mv = 1e3*rdy_early
print points rise_v fall_v hysteresis_mv rdy_rise_v rdy_fall_v rdy_early_mv
.endc
.end
