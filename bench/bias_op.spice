patleak bias operating point after start-up
.param tramp=1e-5
.param tstop=2m
.param tmax=10u

* FORCE
VSUP sup 0 pwl(0 0 {tramp} {vdd})
RSUP sup vdd_pin 10
CSUP vdd_pin 0 1n
VVTH vth_source 0 {vth}
RVTH vth_source vth_pin 10k
CVTH vth_pin 0 10p

* DUT
XB ib_comp ib_os rdy vth_pin vdd_pin 0 patleak_bias

* LOAD
* consumer input diodes, W/L 0.05
XLC ib_comp ib_comp 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLO ib_os ib_os 0 0 sg13_lv_nmos w=0.5u l=10u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
CL_RDY rdy 0 5f

* PROBE
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
save v(vdd_pin) v(ib_comp) v(ib_os) v(xb.nb) v(xb.pb) v(xb.rs) @n.xb.xp2_1.nsg13_lv_pmos[ids] @n.xb.xp2_2.nsg13_lv_pmos[ids] @n.xb.xp2_3.nsg13_lv_pmos[ids] @n.xb.xp2_4.nsg13_lv_pmos[ids] @n.xb.xp1_1.nsg13_lv_pmos[ids] @n.xb.xp1_2.nsg13_lv_pmos[ids] @n.xb.xp1_3.nsg13_lv_pmos[ids] @n.xb.xp1_4.nsg13_lv_pmos[ids] @n.xb.xpc_1.nsg13_lv_pmos[ids] @n.xb.xpc_2.nsg13_lv_pmos[ids] @n.xb.xpc_3.nsg13_lv_pmos[ids] @n.xb.xpc_4.nsg13_lv_pmos[ids] @n.xb.xpc_5.nsg13_lv_pmos[ids] @n.xb.xpo_1.nsg13_lv_pmos[ids] @n.xb.xpo_2.nsg13_lv_pmos[ids] @n.xb.xpc_1.nsg13_lv_pmos[vdss] @n.xb.xpo_1.nsg13_lv_pmos[vdss] @n.xb.xn1.nsg13_lv_nmos[vdss] @n.xb.xns.nsg13_lv_nmos[ids] @n.xb.xnk.nsg13_lv_nmos[ids]
tran 1u $&tstop 0 $&tmax
let points = length(time)

* MEASURE
let last = length(v(vdd_pin)) - 1
let vgs_diode_mv = 1e3*v(ib_comp)[last]
let vgs_diode_os_mv = 1e3*v(ib_os)[last]
let vgs_core_mv = 1e3*v(xb.nb)[last]
let vrs_mv = 1e3*v(xb.rs)[last]
let iref = abs(@n.xb.xp2_1.nsg13_lv_pmos[ids] + @n.xb.xp2_2.nsg13_lv_pmos[ids] + @n.xb.xp2_3.nsg13_lv_pmos[ids] + @n.xb.xp2_4.nsg13_lv_pmos[ids])
let iopp = abs(@n.xb.xp1_1.nsg13_lv_pmos[ids] + @n.xb.xp1_2.nsg13_lv_pmos[ids] + @n.xb.xp1_3.nsg13_lv_pmos[ids] + @n.xb.xp1_4.nsg13_lv_pmos[ids])
let icomp = abs(@n.xb.xpc_1.nsg13_lv_pmos[ids] + @n.xb.xpc_2.nsg13_lv_pmos[ids] + @n.xb.xpc_3.nsg13_lv_pmos[ids] + @n.xb.xpc_4.nsg13_lv_pmos[ids] + @n.xb.xpc_5.nsg13_lv_pmos[ids])
let ios = abs(@n.xb.xpo_1.nsg13_lv_pmos[ids] + @n.xb.xpo_2.nsg13_lv_pmos[ids])
let icore_na = 1e9*(iref[last] + iopp[last])
let branch_err_pct = 100*(iopp[last]/iref[last] - 1)
let mirror_err_pct = 100*(icomp[last]/(iref[last]*5/4) - 1)
let mirror_err_os_pct = 100*(ios[last]/(iref[last]*2/4) - 1)
let vsd_comp = v(vdd_pin)[last] - v(ib_comp)[last]
let vsd_os = v(vdd_pin)[last] - v(ib_os)[last]
let vdsat_comp = abs(@n.xb.xpc_1.nsg13_lv_pmos[vdss])
let vdsat_os = abs(@n.xb.xpo_1.nsg13_lv_pmos[vdss])
let headroom_comp_mv = 1e3*(vsd_comp - vdsat_comp[last])
let headroom_os_mv = 1e3*(vsd_os - vdsat_os[last])
let vdsat_core = @n.xb.xn1.nsg13_lv_nmos[vdss]
let headroom_core_mv = 1e3*(v(xb.nb)[last] - vdsat_core[last])
let isu = abs(@n.xb.xns.nsg13_lv_nmos[ids]) + abs(@n.xb.xnk.nsg13_lv_nmos[ids])
let startup_residue_pa = 1e12*isu[last]
print points vgs_diode_mv vgs_diode_os_mv vgs_core_mv vrs_mv icore_na branch_err_pct mirror_err_pct mirror_err_os_pct headroom_comp_mv headroom_os_mv headroom_core_mv startup_residue_pa
.endc
.end
