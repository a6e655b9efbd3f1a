patleak_comp gate current drawn from INP at VPRE and at VTH

* FORCE
VVDD supply_source 0 pwl(0 0 10u {vdd})
RVDD supply_source supply 10
CVDD supply 0 1n

* stands in for patleak_bias, with the corner values of bench/comp.spice
BIB supply ib I = v(supply)/{vdd} * (temper > 50 ? (vdd > 1.2 ? 9n : 6.4n) : (temper < 10 ? (vdd > 1.2 ? 4.3n : 3n) : 5n))

* INP driven hard, 20 ms at VPRE and then 20 ms at VTH
VINP inp 0 pwl(0 {vpre} 20m {vpre} 20.1m {vth} 40m {vth})

VVTH vth_source 0 {vth}
RVTH vth_source inm 10k
CVTH inm 0 10p

* REPLICA LEAKAGE
* the corner's decay slope of bench/comp.spice on the 5 pF of SN, in amperes
BREPLICA replica 0 V = 5p * (temper > 50 ? (vdd > 1.2 ? 11.5e3 : 3.5e3) : (temper < 10 ? (vdd > 1.2 ? 4.3 : 0.8) : 110))
RREPLICA replica 0 1k

* DUT
XDUT inp inm fire ib supply 0 patleak_comp
CFIRE fire 0 10f $ one-shot input

* MEASURE
* Averages over the last 5 ms of each level, after the internal nodes have settled, so no
* charging current is left in the figure. Positive is current out of SN into the comparator.
* rshunt is set out of reach for this deck only. Its 1e13 Ohm would put 80 fA on INP and as
* much again on the PSP model's internal gate node, several times the pair's own gate current.
* The comparator has no floating node that needs it.
.option rshunt=1e30
.control
save i(vinp) v(fire) v(replica)
tran 10u 40m 0 10u
meas tran i_vpre avg i(vinp) from=15m to=20m
meas tran i_vth avg i(vinp) from=35m to=40m
let ig_inp_fa_0v8 = -i_vpre*1e15
let ig_inp_fa_0v7 = -i_vth*1e15
print ig_inp_fa_0v8 ig_inp_fa_0v7

* share of the replica's leakage, at the larger of the two levels
let i_gate = abs(i_vpre)
if abs(i_vth) gt i_gate
  let i_gate = abs(i_vth)
end
let ig_share_pct = 100 * i_gate / v(replica)[0]
print ig_share_pct
.endc
