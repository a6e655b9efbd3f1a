patleak start-up after a supply ramp
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* End of the first precharge pulse after RDY, with SN starting at 0 V and then with
* VPRE up before VDD, so SN starts at VPRE. Each run stops at that edge.
.csparam tramp={tramp}
.csparam vsupply={vdd}
.control
let mid = vsupply / 2
let tmax = tramp / 10
if tmax gt 2u
  let tmax = 2u
end
set run_step = $&tmax
set run_mid = $&mid
foreach early 0 1
  alterparam vpre_early=$early
  reset
  save xdut.pre xdut.rdy
  stop when v(xdut.rdy) > $run_mid
  tran $run_step 2.1m 0 $run_step
  delete all
  if time[length(time)-1] lt 2.0999m
    stop when v(xdut.pre) < $run_mid
    resume
    delete all
  end
  meas tran rdy_rise when v(xdut.rdy)=$run_mid rise=1
  meas tran first_pulse_end when v(xdut.pre)=$run_mid fall=1 from=$&rdy_rise
  let ready = first_pulse_end * 1e3
  set ready_$early = $&ready
end
let ready_sn0_ms = $ready_0
let ready_snpre_ms = $ready_1
let ready_ms = ready_sn0_ms
if ready_snpre_ms gt ready_ms
  let ready_ms = ready_snpre_ms
end
print ready_sn0_ms ready_snpre_ms ready_ms
.endc
.end
