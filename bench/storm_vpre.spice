patleak refresh storm with VPRE lost
.param tramp=10u twrite=40u vpre_early=0 vpre_pin=0 vth_pin={vth} rplate=1e13
.include bench/timer_fixture.spice

* MEASURE
* VPRE at 0 V keeps FIRE high: the one-shot must repeat its pulse after each hold-off
.csparam vsupply={vdd}
.control
let mid = vsupply / 2
set run_mid = $&mid
save xdut.pre

* RUN LENGTH
* stops at the fourth rising PRE after the power-up pulse
stop when v(xdut.pre) > $run_mid
tran 1u 0.9m 0 1u
set rises = 0
while $rises lt 4
  if time[length(time)-1] ge 0.8999m
    break
  end
  delete all
  stop when v(xdut.pre) < $run_mid
  resume
  if time[length(time)-1] ge 0.8999m
    break
  end
  delete all
  stop when v(xdut.pre) > $run_mid
  resume
  let next = $rises + 1
  set rises = $&next
end
delete all

* rising PRE edges after the power-up pulse has ended
meas tran first_fall when v(xdut.pre)=$run_mid fall=1
let high = v(xdut.pre) gt $run_mid
let count = length(high)
let rises = (high[1,count-1] - high[0,count-2]) gt 0.5
let late = time[1,count-1] gt first_fall
let counted = rises * late
let pulses = mean(counted) * length(counted)
print pulses
.endc
.end
