patleak timer period at 25 C and at 70 C
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e13
.include bench/timer_fixture.spice

* MEASURE
* One run at 25 C and one at 70 C. Each run stops at the third rising PRE after the
* power-up pulse, so it holds two whole periods; the period extractor divides the
* longest period of room.raw by that of hot.raw.
.csparam vsupply={vdd}
.control
set names = ( room hot )
set temperatures = ( 25 70 )
foreach pick 1 2
  option temp=$temperatures[$pick]
  op
  let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
  let tstop = 0.5m + 8 * retention_estimate
  let tmax = retention_estimate / 200
  if tmax lt 0.5u
    let tmax = 0.5u
  end
  let tstep = tmax / 10
  let mid = vsupply / 2
  * the period extractor takes edges at half of PRE's own swing, which can sit above
  * half of the supply, so a run stops once PRE is nearly up
  let high = 0.9 * vsupply
  let last = 0.9999 * tstop
  set run_mid = $&mid
  set run_high = $&high
  set run_last = $&last
  save xdut.pre
  stop when v(xdut.pre) > $run_high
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
    stop when v(xdut.pre) > $run_high
    resume
    let next = $rises + 1
    set rises = $&next
  end
  delete all
  let pre = v(xdut.pre)
  write $names[$pick].raw pre
end
.endc
.end
