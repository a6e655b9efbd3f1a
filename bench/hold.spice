patleak timer period with VDD held just above RDY's falling threshold
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e13 vhold=1
.include bench/timer_fixture.spice

* FORCE
* RDY cannot rise at vhold, which lies inside its hysteresis, so VDD ramps to the
* corner's supply and falls to vhold over the next 50 us, while RDY's timer still runs

* MEASURE
* The same run at the corner's supply and at vhold. Each stops at the third rising PRE
* after the power-up pulse, and the period is the time between the last two.
.csparam vsupply={vdd}
.csparam tramp={tramp}
.csparam vholdlevel={vhold}
.control
let settle = tramp + 20u
let low_end = tramp + 80u
set run_settle = $&settle
set run_low_end = $&low_end
set run_hold = $&vholdlevel
alterparam vdip = $run_hold
alterparam tdipedge = 50u
alterparam tdiplength = 1e3
foreach pick 1 2
  if $pick eq 1
    alterparam tdip = 1e3
  else
    alterparam tdip = $run_settle
  end
  reset
  * the PLATE resistors of timer_fixture.spice again, since reset undoes alter
  foreach unit $plate_units
    alter @r.xdut.xcore.{$unit}.r1[resistance] = 1k
  end
  op
  let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
  let tstop = 0.5m + 8 * retention_estimate
  let tmax = retention_estimate / 200
  if tmax lt 0.5u
    let tmax = 0.5u
  end
  let tstep = tmax / 10
  let last = 0.9999 * tstop
  let mid = vsupply / 2
  set run_mid = $&mid
  set run_last = $&last
  save xdut.pre xdut.rdy miss vdd
  stop when time > $run_low_end
  tran $&tstep $&tstop 0 $&tmax
  set rises = 0
  while $rises lt 3
    if time[length(time)-1] ge $run_last
      break
    end
    delete all
    stop when v(xdut.pre) < $run_mid
    resume
    if time[length(time)-1] ge $run_last
      break
    end
    delete all
    stop when v(xdut.pre) > $run_mid
    resume
    let next = $rises + 1
    set rises = $&next
  end
  delete all
  meas tran second when v(xdut.pre)=$run_mid rise=2 from=$run_low_end
  meas tran third when v(xdut.pre)=$run_mid rise=3 from=$run_low_end
  meas tran rdy_low min v(xdut.rdy) from=$&second
  let period = third - second
  set period_$pick = $&period
  set rdy_low_$pick = $&rdy_low
end
let period_nominal_us = 1e6 * $period_1
let period_hold_us = 1e6 * $period_2
let hold_change_pct = 100 * ($period_2 / $period_1 - 1)
let rdy_low_hold = $rdy_low_2
print period_nominal_us period_hold_us hold_change_pct rdy_low_hold
.endc
.end
