patleak refresh storm with VTH above VPRE
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin=0.85 rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* VTH at 0.85 V keeps FIRE high: the one-shot must repeat its pulse after each hold-off
.csparam vsupply={vdd}
.control
save xdut.pre
tran 1u 0.9m 0 1u
let mid = vsupply / 2
let high = v(xdut.pre) gt mid
let count = length(high)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let pulses = mean(rises) * length(rises)
print pulses
.endc
.end
