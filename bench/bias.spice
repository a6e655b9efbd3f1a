patleak bias start-up, settling and ready
.param tramp=1e-3
.param tstop={tramp+3m}

* FORCE
VSUP sup 0 pwl(0 0 {tramp} {vdd})
RSUP sup vdd_pin 10
CSUP vdd_pin 0 1n
VVTH vth_source 0 {vth}
RVTH vth_source vth_pin 10k
CVTH vth_pin 0 10p

* DUT
* VMEAS keeps the pin capacitor's charge out of the block's current
VMEAS vdd_pin vdd_block 0
XB ib_comp ib_os rdy vth_pin vdd_block 0 patleak_bias

* LOAD
* consumer input diodes, W/L 0.05
VMC ib_comp lc 0
XLC lc lc 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
VMO ib_os lo 0
XLO lo lo 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
CL_RDY rdy 0 5f

* MEASURE
* The step is left to the truncation error; the supply's breakpoints bound the ramp.
.csparam tramp={tramp}
.csparam tstop={tstop}
.control
save v(vdd_pin) v(rdy) i(vmc) i(vmo) i(vmeas)
tran 1u $&tstop 0 10u
let points = length(time)
let icomp = i(vmc)
let ios = i(vmo)
let iblock = i(vmeas)
let tend = tstop
let tavg = tstop - 0.5m
meas tran icomp_end avg icomp from=$&tavg to=$&tend
meas tran ios_end avg ios from=$&tavg to=$&tend
meas tran iblock_end avg iblock from=$&tavg to=$&tend
let ib_comp_na = icomp_end*1e9
let ib_os_na = ios_end*1e9
let ivdd_na = iblock_end*1e9

* settling of IB_COMP to 2%
let band_lo = 0.98*icomp_end
let band_hi = 1.02*icomp_end
let t_lo = 0
let t_hi = 0
meas tran t_lo when icomp=$&band_lo cross=last
let peak = vecmax(icomp)
if peak > band_hi
  meas tran t_hi when icomp=$&band_hi cross=last
end
let t_settle = t_lo
if t_hi > t_lo
  let t_settle = t_hi
end
let settle_ms = 1e3*t_settle

* RDY, judged against the supply it sits on
let rdy_mid = v(rdy) - v(vdd_pin)/2
let t_rdy = tstop
meas tran t_rdy when rdy_mid=0 rise=last
let rdy_ms = 1e3*t_rdy
let rdy_after_ramp_ms = 1e3*(t_rdy - tramp)
let rdy_after_settle_us = 1e6*(t_rdy - t_settle)
meas tran icomp_rdy find icomp at=$&t_rdy
let ib_at_rdy_pct = 100*(icomp_rdy/icomp_end - 1)
let t_before = t_rdy - 1u
meas tran rdy_early max v(rdy) from=0 to=$&t_before
let rdy_early_mv = rdy_early*1e3
let rdy_lo = v(rdy) - 0.1*v(vdd_pin)
let rdy_hi = v(rdy) - 0.9*v(vdd_pin)
meas tran t_rdy_lo when rdy_lo=0 rise=last
meas tran t_rdy_hi when rdy_hi=0 rise=last
let rdy_rise_us = 1e6*(t_rdy_hi - t_rdy_lo)

* start-up charge above the settled current over the first 2 ms, and the peak current
meas tran q_first integ iblock from=0 to=2m
let q_startup_pc = 1e12*(q_first - iblock_end*2m)
meas tran ipeak max iblock from=0 to=$&tavg
let ipeak_na = ipeak*1e9
print points ib_comp_na ib_os_na settle_ms rdy_ms rdy_after_ramp_ms rdy_after_settle_us ib_at_rdy_pct ivdd_na rdy_early_mv rdy_rise_us q_startup_pc ipeak_na
.endc
.end
