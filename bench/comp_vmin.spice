patleak_comp trip point at a reduced supply on the corner's own decay slope
.param vlow=0.82

* The supply is vlow, while the bias current and the slope are those of the corner's own
* supply, as the bias and the replica do not follow VDD. vlow is the lowest falling threshold
* that the supply detector may have at any corner.

* FORCE
VVDD supply_source 0 pwl(0 0 10u {vlow})
RVDD supply_source supply 10
CVDD supply 0 1n

* stands in for patleak_bias, with the corner values of bench/comp.spice
VBIAS bias_supply 0 pwl(0 0 10u {vdd})
BIB bias_supply ib I = v(supply)/{vlow} * (temper > 50 ? (vdd > 1.2 ? 9n : 6.4n) : (temper < 10 ? (vdd > 1.2 ? 4.3n : 3n) : 5n))

* SN decay slope in V/s, with the corner values of bench/comp.spice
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

* breakpoints every 50 ns from the precharge on, as in bench/comp.spice
VSTEP step 0 pulse(0 1 1 10n 10n 40n 100n)
RSTEP step 0 1k

* DUT
XDUT inp inm fire ib supply 0 patleak_comp
CFIRE fire 0 10f $ one-shot input

* MEASURE
* The step is limited to 0.1 mV of SN.
.csparam vlow={vlow}
.csparam vpre={vpre}
.csparam vth={vth}
.control
save v(inp) v(inm) v(fire) v(slope)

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
let half = vlow/2
meas tran inp_fire find v(inp) when v(fire)=half rise=1 from=$&t_start
meas tran inm_fire find v(inm) when v(fire)=half rise=1 from=$&t_start
meas tran t_release when v(fire)=half fall=1 from=$&t_precharge
let trip_low_mv = (inp_fire - inm_fire)*1e3
let recovery_low_us = (t_release - t_precharge)*1e6
print trip_low_mv recovery_low_us
.endc
