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
* About 1000 steps a period: a longer step lets SN's charge error grow to a few percent
* of the period, because the step control weighs it against SN's whole charge.
let tmax = retention_estimate / 2000
if tmax lt 0.5u
  let tmax = 0.5u
end
let tstep = tmax / 10
save xdut.pre cell wl miss vidd#branch vipre#branch
tran $&tstep $&tstop 0 $&tmax
let pre = v(xdut.pre)
let ivdd = i(vidd)
let ivpre = i(vipre)
write timer.raw pre wl cell ivdd ivpre
* MISS must stay low while the PMIC answers every request
let miss_from = tramp + 10u
meas tran miss_max max v(miss) from=$&miss_from
let miss_high = miss_max gt 0.5 * vsupply
print miss_high
.endc
.end
