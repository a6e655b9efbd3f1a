patleak_core trip point on the corner's own decay slope, with the replica, switch and comparator as drawn

* FORCE
VVDD supply_source 0 pwl(0 0 10u {vdd})
RVDD supply_source supply 10
CVDD supply 0 1n

* Stands in for patleak_bias, sourcing IB_COMP from VDD. It scales as T/R(rhigh) per corner
* (tt 5 nA, ss_cold 3, sf_cold 4.3, fs_hot 6.4, ff_hot 9), told apart by temperature and supply.
BIB supply ib I = v(supply)/{vdd} * (temper > 50 ? (vdd > 1.2 ? 9n : 6.4n) : (temper < 10 ? (vdd > 1.2 ? 4.3n : 3n) : 5n))

* SN decay slope in V/s, picked the same way
* (tt 0.096 mV/us, ss_cold 0.68 uV/us, sf_cold 3.5 uV/us, fs_hot 3 mV/us, ff_hot 10 mV/us): the 58 um
* ballast's slopes scaled by its capacitance to 63 um, checked against timer runs at tt and sf_cold
BSLOPE slope 0 V = temper > 50 ? (vdd > 1.2 ? 10e3 : 3e3) : (temper < 10 ? (vdd > 1.2 ? 3.5 : 0.68) : 96)
RSLOPE slope 0 1k

* SN, shaped in .control. The replica's own 5 pF sits on it, so 1 kOhm settles in nanoseconds.
VSN sn_source 0 pwl(0 {vpre} 1 {vpre})
RSN sn_source sn 1k

* VPRE and VTH from the PMIC. The pins are named apart from the parameters, because a node
* called vth would stand for v(vth) instead of {vth} in .control.
VVPRE vpre_source 0 {vpre}
RVPRE vpre_source vpre_pin 10k
CVPRE vpre_pin 0 10p
VVTH vth_source 0 {vth}
RVTH vth_source vth_pin 10k
CVTH vth_pin 0 10p

* switch held off, PRE_B following the supply
RPRE_B supply pre_b 1k

* Breakpoints through the SN ramp, in the fine run only, keep each step there under 0.1 mV
* of SN, while the settled stretch before it is crossed in long steps.
VSTEP step 0 pulse(0 1 1 10n 10n 0 20n 1)
RSTEP step 0 1k

* DUT
XDUT sn vpre_pin vth_pin pre_b fire ib supply 0 patleak_core
CFIRE fire 0 10f $ one-shot input
* simulation aid: a DC path for the floating plate (the extracted netlist's name for it)
RPLATE xdut.plate sn 1e12

* MEASURE
.csparam vdd={vdd}
.csparam vpre={vpre}
.csparam vth={vth}
.control
save v(sn) v(vth_pin) v(fire) v(slope)

* corner slope
tran 1n 2n
let slope = v(slope)[0]
set slope = "$&slope"

* fine run
let t_start = 200u
let t_bottom = t_start + (vpre - vth + 25m)/$slope
let t_precharge = t_bottom + 200n
let t_end = t_precharge
let t_fine = 1e-4/$slope
let t_max = t_start/50
let t_period = 2*t_fine
let steps = floor((t_bottom - t_start)/t_period) + 1
let v_bottom = vth - 25m
alter @vsn[pwl] = [ 0 $&vpre $&t_start $&vpre $&t_bottom $&v_bottom $&t_precharge $&vpre 1 $&vpre ]
alter @vstep[pulse] = [ 0 1 $&t_start $&t_fine $&t_fine 0 $&t_period $&steps ]
tran $&t_fine $&t_end 0 $&t_max
let t_start = 200u
let half = vdd/2
meas tran t_fire when v(fire)=half rise=1 from=$&t_start
meas tran sn_fire find v(sn) when v(fire)=half rise=1 from=$&t_start
meas tran vth_fire find v(vth_pin) when v(fire)=half rise=1 from=$&t_start
let trip_mv = (sn_fire - vth_fire)*1e3
print trip_mv

.endc
