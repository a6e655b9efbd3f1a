patleak bias start-up, settling and ready
.param tramp=1e-3
.param tstop={tramp+6m}
.param tmax={min(tramp/20, 0.5u)}

* FORCE
VSUP sup 0 pwl(0 0 {tramp} {vdd})
RSUP sup vdd_pin 10
CSUP vdd_pin 0 1n

* DUT
XB ib_comp ib_os rdy vdd_pin 0 patleak_bias

* LOAD
* consumer input diodes, W/L 0.05
VMC ib_comp lc 0
XLC lc lc 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VMO ib_os lo 0
XLO lo lo 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
CL_RDY rdy 0 5f

* MEASURE
.csparam vdd={vdd}
.csparam tramp={tramp}
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
save v(vdd_pin) v(rdy) i(vmc) i(vmo) i(vsup) v(xb.kick) v(xb.slew) v(xb.ramp) v(xb.quiet) v(xb.rdyb) v(xb.pb) v(xb.nb)
tran 1u $&tstop 0 $&tmax
let tran_end_ms = 1e3*time[length(time) - 1]
let icomp = i(vmc)
let ios = i(vmo)
let isup = -i(vsup)
let tend = tstop
let tavg = tstop - 0.5m
meas tran icomp_end avg icomp from=$&tavg to=$&tend
meas tran ios_end avg ios from=$&tavg to=$&tend
meas tran isup_end avg isup from=$&tavg to=$&tend
let ib_comp_na = icomp_end*1e9
let ib_os_na = ios_end*1e9
let ivdd_na = isup_end*1e9

let band_lo = 0.98*icomp_end
let band_hi = 1.02*icomp_end
let t_lo = 0
let t_hi = 0
meas tran t_lo when icomp=$&band_lo cross=last
let peak = vecmax(icomp)
if peak > band_hi
  meas tran t_hi when icomp=$&band_hi cross=last
end
let settle_ms = 1e3*t_lo
if t_hi > t_lo
  let settle_ms = 1e3*t_hi
end

let rdy_mid = vdd/2
let t_rdy = tstop
meas tran t_rdy when v(rdy)=$&rdy_mid rise=1
let rdy_ms = 1e3*t_rdy
let t_early = tramp
meas tran rdy_early max v(rdy) from=0 to=$&t_early
let rdy_early_mv = rdy_early*1e3
let rdy_lo = 0.1*vdd
let rdy_hi = 0.9*vdd
let t_rdy_lo = 0
let t_rdy_hi = 0
meas tran t_rdy_lo when v(rdy)=$&rdy_lo rise=last
meas tran t_rdy_hi when v(rdy)=$&rdy_hi rise=last
let rdy_rise_us = 1e6*(t_rdy_hi - t_rdy_lo)
print tran_end_ms ib_comp_na ib_os_na settle_ms rdy_ms ivdd_na rdy_early_mv rdy_rise_us
.endc
.end
