patleak timer period, retention and supply current
.param tramp=10u twrite=40u vpre_early=0 vpre_pin={vpre} vth_pin={vth} rplate=1e13
.include bench/timer_fixture.spice

* MEASURE
* the period extractor reads timer.raw
.csparam twrite={twrite}
.csparam tramp={tramp}
.csparam vsupply={vdd}
.csparam vprecharge={vpre}
.control
op
let retention_estimate = 20e-15 * 0.2 / abs(i(vmon))
let tstop = 0.5m + 8 * retention_estimate
* The decay's step is bounded at about a hundred a period; a tenth of that step moved the
* tt period by 0.001%. At the cold corners that step (0.2 to 1.1 ms) took the comparator's
* whole trip in one Newton solve, FIRE's iterate pulled the one-shot's latch to -17 V and
* the run ended on a NaN of the kit's PSP model, so there it is a tenth, 0.1 mV of SN.
let tmax = retention_estimate / 200
if tmax gt 50u
  let tmax = retention_estimate / 2000
end
if tmax lt 0.5u
  let tmax = 0.5u
end
let tstep = tmax / 10
let mid = vsupply / 2
* the period extractor takes edges at half of PRE's own swing, which can sit above
* half of the supply, so a run stops once PRE is nearly up
let high = 0.9 * vsupply
let lost = vprecharge - 0.2
let last = 0.9999 * tstop
set run_mid = $&mid
set run_high = $&high
set run_lost = $&lost
set run_last = $&last
save xdut.pre xdut.sn xdut.xcore.plate cell wl bl miss vidd#branch vipre#branch

* RUN LENGTH
* PRE rises with the supply and falls after the first pulse. The run stops at the fourth
* rising PRE after that (three whole periods), and not before the target cell has lost
* 200 mV. tstop only bounds a run whose period is far too long.
stop when v(xdut.pre) > $run_high
tran $&tstep $&tstop 0 $&tmax
set rises = 0
while $rises lt 4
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
let early = time lt (twrite + 5u)
let cell_late = v(cell) + 10 * early
if vecmin(cell_late) gt $run_lost
  if time[length(time)-1] lt $run_last
    delete all
    stop when v(cell) < $run_lost
    resume
  end
end
delete all

let pre = v(xdut.pre)
let sn = v(xdut.sn)
let plate = v(xdut.xcore.plate)
let ivdd = i(vidd)
let ivpre = i(vipre)
write timer.raw pre wl bl cell sn plate ivdd ivpre
* MISS must stay low while the PMIC answers every request
let miss_from = tramp + 10u
meas tran miss_max max v(miss) from=$&miss_from
let miss_high = miss_max gt 0.5 * vsupply
print miss_high
.endc
.end
