patleak timer period, retention and supply current
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* the period extractor reads timer.raw
.csparam twrite={twrite}
.csparam tramp={tramp}
.csparam vsupply={vdd}
.control
op
let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
let tstop = 0.5m + 3.5 * retention_estimate
let tmax = retention_estimate / 100
if tmax gt 100u
  let tmax = 100u
end
let tstep = tmax / 10
save xdut.pre cell wl miss vidd#branch vipre#branch
tran $&tstep $&tstop 0 $&tmax
let pre = v(xdut.pre)
let ivdd = i(vidd)
let ivpre = i(vipre)
write timer.raw pre wl cell ivdd ivpre
* PRE edges at the flip-flops, on the second pulse
let edge_low = 0.1 * vsupply
let edge_high = 0.9 * vsupply
meas tran rise_start when v(xdut.pre)=edge_low rise=2
meas tran rise_end when v(xdut.pre)=edge_high rise=2
meas tran fall_start when v(xdut.pre)=edge_high fall=2
meas tran fall_end when v(xdut.pre)=edge_low fall=2
let pre_slew_ns = 1e9 * (rise_end - rise_start)
if (fall_end - fall_start) * 1e9 gt pre_slew_ns
  let pre_slew_ns = 1e9 * (fall_end - fall_start)
end
print pre_slew_ns

* MISS must stay low while the PMIC answers every request
let miss_from = tramp + 10u
meas tran miss_max max v(miss) from=$&miss_from
let miss_high = miss_max gt 0.5 * vsupply
print miss_high
.endc
.end
