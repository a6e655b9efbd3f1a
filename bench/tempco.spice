patleak timer period at 25 C and at 70 C
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* one run at 25 C, one at 70 C; the period extractor compares room.raw with hot.raw
.csparam twrite={twrite}
.control
option temp=25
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
write room.raw pre
option temp=70
save all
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
write hot.raw pre
.endc
.end
