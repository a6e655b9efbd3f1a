patleak timer period against the simulation aid on PLATE
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e12
.include bench/timer_fixture.spice

* MEASURE
* PLATE's only DC path is the 1e12 Ohm aid to SN. One run with it, one at a tenth and
* one at ten times, each stopped at the third rising PRE after the power-up pulse; the
* period extractor compares the longest period of each with the first run's.
.csparam vsupply={vdd}
.control
set names = ( nominal low high )
set paths = ( 1e12 1e11 1e13 )
foreach pick 1 2 3
  set path = $paths[$pick]
  alterparam rplate=$path
  reset
  op
  let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
  let tstop = 0.5m + 8 * retention_estimate
  let tmax = retention_estimate / 200
  if tmax lt 0.5u
    let tmax = 0.5u
  end
  let tstep = tmax / 10
  let mid = vsupply / 2
  let last = 0.9999 * tstop
  set run_mid = $&mid
  set run_last = $&last
  save xdut.pre
  stop when v(xdut.pre) > $run_mid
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
  let pre = v(xdut.pre)
  write $names[$pick].raw pre
end
.endc
.end
