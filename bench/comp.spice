patleak_comp trip point, recovery and supply current on the corner's own decay slope

* FORCE
VVDD supply_source 0 pwl(0 0 10u {vdd})
RVDD supply_source supply 10
CVDD supply 0 1n

* Stands in for patleak_bias. It scales as T/R(rhigh) per corner (tt 5 nA, ss_cold 3,
* sf_cold 4.3, fs_hot 6.4, ff_hot 9), told apart by temperature and supply, and is drawn from
* a supply of its own, so the comparator's current excludes it.
VBIAS bias_supply 0 pwl(0 0 10u {vdd})
BIB bias_supply ib I = v(supply)/{vdd} * (temper > 50 ? (vdd > 1.2 ? 9n : 6.4n) : (temper < 10 ? (vdd > 1.2 ? 4.3n : 3n) : 5n))

* SN decay slope in V/s, picked the same way
* (tt 0.096 mV/us, ss_cold 0.68 uV/us, sf_cold 3.5 uV/us, fs_hot 3 mV/us, ff_hot 10 mV/us): the 58 um
* ballast's slopes scaled by its capacitance to 63 um, checked against timer runs at tt and sf_cold
BSLOPE slope 0 V = temper > 50 ? (vdd > 1.2 ? 10e3 : 3e3) : (temper < 10 ? (vdd > 1.2 ? 3.5 : 0.68) : 96)
RSLOPE slope 0 1k

* SN, shaped in .control
VSN sn_source 0 pwl(0 {vpre} 1 {vpre})
RSN sn_source inp 1k
CSN inp 0 5p

* VTH from the PMIC
VVTH vth_source 0 {vth}
RVTH vth_source inm 10k
CVTH inm 0 10p

* Breakpoints every 50 ns from the precharge on, in the fine run only. The step limit follows
* the slow ramp and would otherwise step over the recovery edge.
VSTEP step 0 pulse(0 1 1 10n 10n 40n 100n)
RSTEP step 0 1k

* DUT
XDUT inp inm fire ib supply 0 patleak_comp
CFIRE fire 0 10f $ one-shot input

* MEASURE
* The idle current is averaged over the ramp up to 90% of the way to the trip, so the charge
* that the trip puts on the gain chain stays out of it. The peak includes that charge.
* The step is limited to 0.1 mV of SN.
.csparam vdd={vdd}
.csparam vpre={vpre}
.csparam vth={vth}
.control
save v(inp) v(inm) v(fire) i(vvdd) v(slope)

* corner slope
tran 1n 2n
let slope = v(slope)[0]
set slope = "$&slope"

* fine run
let t_start = 200u
let t_bottom = t_start + (vpre - vth + 25m)/$slope
let t_precharge = t_bottom + 200n
let t_end = t_precharge + 30u
let t_max = 1e-4/$slope
let v_bottom = vth - 25m
alter @vsn[pwl] = [ 0 $&vpre $&t_start $&vpre $&t_bottom $&v_bottom $&t_precharge $&vpre 1 $&vpre ]
alter @vstep[pulse] = [ 0 1 $&t_precharge 10n 10n 40n 100n ]
tran $&t_max $&t_end 0 $&t_max
let t_start = 200u
let t_bottom = t_start + (vpre - vth + 25m)/$slope
let t_precharge = t_bottom + 200n
let half = vdd/2
meas tran t_fire when v(fire)=half rise=1 from=$&t_start
meas tran inp_fire find v(inp) when v(fire)=half rise=1 from=$&t_start
meas tran inm_fire find v(inm) when v(fire)=half rise=1 from=$&t_start
meas tran t_release when v(fire)=half fall=1 from=$&t_precharge
meas tran t_cross when v(inp)=v(inm) fall=1 from=$&t_start
let t_quiet = t_start + 0.9*(t_fire - t_start)
meas tran i_ramp avg i(vvdd) from=$&t_start to=$&t_quiet
meas tran i_peak min i(vvdd) from=$&t_start to=$&t_precharge
let trip_mv = (inp_fire - inm_fire)*1e3
let recovery_us = (t_release - t_precharge)*1e6
let ivdd_na = -i_ramp*1e9
let ivdd_peak_na = -i_peak*1e9
let delay_us = (t_fire - t_cross)*1e6
print trip_mv delay_us recovery_us ivdd_na ivdd_peak_na

* SIMULATOR STEPS
* time points from the start of the ramp to FIRE's rise and to its fall
let to_rise = (time ge t_start) * (time le t_fire)
let to_fall = (time ge t_start) * (time le t_release)
let steps_to_rise = mean(to_rise) * length(to_rise)
let steps_to_fall = mean(to_fall) * length(to_fall)
print steps_to_rise steps_to_fall

.endc
