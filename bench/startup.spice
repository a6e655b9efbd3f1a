patleak start-up after a supply ramp
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* End of the first precharge pulse after RDY. The second run has VPRE up before VDD,
* so SN starts at VPRE.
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
save xdut.pre xdut.rdy
tran $run_step 2.1m 0 $run_step
meas tran rdy_rise when v(xdut.rdy)=$run_mid rise=1
meas tran first_pulse_end when v(xdut.pre)=$run_mid fall=1 from=$&rdy_rise
let ready_sn0_ms = first_pulse_end * 1e3
set ready_first = $&ready_sn0_ms
alterparam vpre_early=1
reset
save xdut.pre xdut.rdy
tran $run_step 2.1m 0 $run_step
meas tran rdy_rise when v(xdut.rdy)=$run_mid rise=1
meas tran first_pulse_end when v(xdut.pre)=$run_mid fall=1 from=$&rdy_rise
let ready_snpre_ms = first_pulse_end * 1e3
let ready_sn0_ms = $ready_first
let ready_ms = ready_sn0_ms
if ready_snpre_ms gt ready_ms
  let ready_ms = ready_snpre_ms
end
print ready_sn0_ms ready_snpre_ms ready_ms
.endc
.end
