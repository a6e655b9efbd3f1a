patleak target cell retention
.include bench/target_cell.spice

* FORCE
* word line at VPP for 2 us writes VPRE, then the bit line is released 0.2 us after it
VWL wl_src 0 pwl(0 0 10u 0 10.1u {vpp} 12u {vpp} 12.1u 0)
RWL wl_src wl 1k
VBL bl_src 0 pwl(0 {vpre} 12.3u {vpre} 12.4u 0)
RBL bl_src bl 1k

* DUT
XCELL wl bl sn 0 target_cell

* MEASURE
.csparam vpre={vpre}
.csparam vpp={vpp}
.control
save v(sn) v(wl) v(bl)
tran 1u 1 0 10m
let wl_mid = vpp/2
let sn_lost = vpre - 0.2
let bl_mid = vpre/2
meas tran t_wl_fall when v(wl)=wl_mid fall=1
meas tran t_bl_fall when v(bl)=bl_mid fall=1
meas tran t_loss when v(sn)=sn_lost fall=1
meas tran v_written find v(sn) at=11.9u
* timed from the end of the write, the later of the two falls
let t_written = t_wl_fall
if t_bl_fall gt t_wl_fall
  let t_written = t_bl_fall
end
let retention_us = (t_loss - t_written)*1e6
print retention_us v_written
.endc
.end
