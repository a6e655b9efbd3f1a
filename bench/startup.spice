patleak start-up after a supply ramp
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e13
.include bench/timer_fixture.spice

* MEASURE
* End of the first precharge pulse after RDY, with SN starting at 0 V and then with
* VPRE up before VDD, so SN starts at VPRE. Each run stops at that edge.
.csparam tramp={tramp}
.csparam vsupply={vdd}
.control
let tmax = tramp / 10
if tmax gt 2u
  let tmax = 2u
end
let tstop = tramp + 2.1m
let last = 0.9999 * tstop
set run_step = $&tmax
let low = vsupply / 20
let ready_level = vsupply / 5
set run_low = $&low
set run_ready = $&ready_level
set run_stop = $&tstop
set run_last = $&last
foreach early 0 1
  alterparam vpre_early=$early
  reset
  * the PLATE resistors of timer_fixture.spice again, since reset undoes alter
  foreach unit $plate_units
    alter @r.xdut.xcore.{$unit}.r1[resistance] = 1k
  end
  save xdut.pre xdut.rdy vdd
  * RDY can rise while VDD is still low, and the timer then cycles through the rest of
  * a slow ramp, so the run stops at RDY's first rise, not at half of the full supply
  stop when v(xdut.rdy) > $run_ready
  tran $run_step $run_stop 0 $run_step
  delete all
  * PRE must fall all the way, so the pulse's end at half of the supply of its
  * moment lies inside the run even while VDD is still rising
  if time[length(time)-1] lt $run_last
    stop when v(xdut.pre) < $run_low
    resume
    delete all
  end
  * RDY's thresholds scale with VTH, which ramps with VDD here, so RDY can rise while
  * VDD is still low: both edges are taken at half of the supply of their moment
  * VDD must first reach 0.3 V, so the edges are not taken from the noise near 0 V
  let rdy_gap = v(xdut.rdy) - 0.5 * v(vdd)
  let pre_gap = v(xdut.pre) - 0.5 * v(vdd)
  meas tran supply_up when v(vdd)=0.3 rise=1
  meas tran rdy_rise when rdy_gap=0 rise=1 from=$&supply_up
  meas tran first_pulse_end when pre_gap=0 fall=1 from=$&rdy_rise
  let ready = first_pulse_end * 1e3
  let after = (first_pulse_end - tramp) * 1e3
  set ready_$early = $&ready
  set after_$early = $&after
end
let ready_sn0_ms = $ready_0
let ready_snpre_ms = $ready_1
let ready_ms = ready_sn0_ms
if ready_snpre_ms gt ready_ms
  let ready_ms = ready_snpre_ms
end
let ready_after_ramp_ms = $after_0
if $after_1 gt ready_after_ramp_ms
  let ready_after_ramp_ms = $after_1
end
print ready_sn0_ms ready_snpre_ms ready_ms ready_after_ramp_ms
.endc
.end
