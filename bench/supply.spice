patleak timer period over the supply range
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* one run at each supply; the period extractor compares them with the nominal one
.csparam twrite={twrite}
.control
op
let tstop = 0.5m + 2.5 * 20e-15 * 0.2 / abs(i(vmon))
let tmax = (tstop - twrite) / 5000
if tmax lt 0.5u
  let tmax = 0.5u
end
set run_stop = $&tstop
set run_step = $&tmax
save xdut.pre
tran $run_step $run_stop 0 $run_step
let pre = v(xdut.pre)
write nominal.raw pre
alterparam vdd=1.08
reset
tran $run_step $run_stop 0 $run_step
let pre = v(xdut.pre)
write low.raw pre
alterparam vdd=1.32
reset
tran $run_step $run_stop 0 $run_step
let pre = v(xdut.pre)
write high.raw pre
.endc
.end
