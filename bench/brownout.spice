patleak brown-out in the middle of a decay
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e13
.include bench/timer_fixture.spice

* FORCE
* VDD falls to 0.6 V for 50 us with 1 us edges, about a quarter of a retention time after
* the power-up pulse, which is inside the first decay at tt and ss_cold

* MEASURE
* RDY at the end of the dip, MISS before the dip and at the run's end, and the end of the
* first precharge pulse after the supply is back
.csparam vsupply={vdd}
.control
op
let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
let dip_start = 0.5m + 0.25 * retention_estimate
let dip_low_end = dip_start + 51u
let restored = dip_start + 52u
let tstop = restored + 2.5m
let tmax = retention_estimate / 200
if tmax lt 0.5u
  let tmax = 0.5u
end
if tmax gt 20u
  let tmax = 20u
end
let tstep = tmax / 10
let mid = vsupply / 2
set run_dip = $&dip_start
set run_low_end = $&dip_low_end
set run_restored = $&restored
set run_stop = $&tstop
set run_step = $&tstep
set run_max = $&tmax
set run_mid = $&mid
alterparam tdip = $run_dip
reset
* the PLATE resistors of timer_fixture.spice again, since reset undoes alter
foreach unit $plate_units
  alter @r.xdut.xcore.{$unit}.r1[resistance] = 1k
end
save xdut.pre xdut.rdy miss vdd
stop when time > $run_restored
tran $run_step $run_stop 0 $run_max
delete all
stop when v(xdut.pre) < $run_mid
resume
delete all

meas tran rdy_end find v(xdut.rdy) at=$run_low_end
meas tran miss_early find v(miss) at=$run_dip
meas tran pulse_end when v(xdut.pre)=$run_mid fall=1 from=$run_restored
let half = $run_mid
let rdy_dip_mv = 1e3 * rdy_end
let miss_before_dip = miss_early gt half
let miss_after_dip = v(miss)[length(time)-1] gt half
let pulse_after_dip_ms = 1e3 * (pulse_end - $run_restored)
print rdy_dip_mv miss_before_dip miss_after_dip pulse_after_dip_ms
.endc
.end
