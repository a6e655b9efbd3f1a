patleak_comp first-stage gain and trip point with INP swept slowly

* The comparator holds no state, so a DC sweep at full supply stands in for an infinitely
* slow decay. The trip advance is included, which puts the DC trip at ff_hot about 12 mV
* above VTH, where the transient trip on the corner's own slope sits at VTH.

* FORCE
VVDD supply 0 {vdd}
* stands in for patleak_bias, with the corner values of bench/comp.spice
BIB supply ib I = (temper > 50 ? (vdd > 1.2 ? 9n : 6.4n) : (temper < 10 ? (vdd > 1.2 ? 4.3n : 3n) : 5n))
VINP inp 0 {vpre}
VVTH inm 0 {vth}

* DUT
XDUT inp inm fire ib supply 0 patleak_comp
CFIRE fire 0 10f $ one-shot input

* MEASURE
* The gain is the slope of FIRST against INP where FIRE crosses half the supply.
.csparam vdd={vdd}
.csparam vth={vth}
.control
dc vinp 0.74 0.66 -0.1m
let half = vdd/2
let first_gain = -deriv(v(xdut.first))
meas dc inp_trip when v(fire)=half rise=1
meas dc gain_trip find first_gain at=inp_trip
let static_trip_mv = (inp_trip - vth)*1e3
print gain_trip static_trip_mv
.endc
