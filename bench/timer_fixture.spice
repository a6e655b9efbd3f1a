* Shared by the timer decks. The including deck sets tramp, twrite, vpre_early,
* vpre_pin, vth_pin and rplate before this file.
.param rshunt=1e13 $ equal to the rshunt option of signoff/patleak.toml
.include spice/patleak.spice
.include spice/patleak_core.spice
.include spice/patleak_array.spice
.include build/rtl/patleak_ctrl.spice
.include bench/target_cell.spice

* SUPPLY
* Ramp from 0 V through the pin impedance. The supply events of the brown-out and hold
* decks move tdip into their run; elsewhere it lies far beyond every run's end.
.param tdip=1e3 vdip=0.6 tdipedge=1u tdiplength=50u
VDDS vdd_src 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+tdipedge} {vdip}
+ {tdip+tdipedge+tdiplength} {vdip} {tdip+2*tdipedge+tdiplength} {vdd})
VIDD vdd_src vdd_meas 0
RVDD vdd_meas vdd 10
CVDD vdd 0 1n
* Breakpoints every tramp/200 through the ramp. Left to its own step, ngspice crosses the
* power-up of the latches (VDD near 0.2 V) in one step and stops with "timestep too small".
VSTEPS ramp_steps 0 pulse(0 1n 0 {tramp/800} {tramp/800} 0 {tramp/200} 220)
RSTEPS ramp_steps 0 1k

* Breakpoints every 2 us through start-up (ramp, RDY and the first pulses), so the slow
* corners, whose longer step is set by their period, still follow these edges.
VSTART start_steps 0 pulse(0 1n 0 0.5u 0.5u 0 2u 1000)
RSTART start_steps 0 1k

* PMIC SUPPLY
* the PMIC's own logic is up before the always-on domain ramps
VPMIC pmic 0 {vdd}

* REFERENCES
* PMIC references through 10 kOhm with 10 pF at the pin; with vpre_early = 1 VPRE is up before VDD
VPRES vpre_src 0 pwl(0 {vpre_pin*vpre_early} {tramp} {vpre_pin})
VIPRE vpre_src vpre_meas 0
RVPRE vpre_meas vpre 10k
CVPRE vpre 0 10p
VTHS vth_src 0 pwl(0 0 {tramp} {vth_pin})
RVTH vth_src vth 10k
CVTH vth 0 10p

* RESET
* held through the ramp, then released by a kit buffer
VRST rst_src 0 pwl(0 0 {tramp+5u} 0 {tramp+5.1u} {vdd})
XBRST rst_n rst_src pmic 0 sg13g2_buf_1
CRST rst_n 0 20f

* PMIC
* Answers each request 1 us later through a kit buffer. The delay is a logic delay, so
* the buffer sees a logic output's 1 ns edge; a slow RC edge into a kit cell stops
* ngspice. ACK and RST_N carry the same 20 fF of wire as REQ and MISS.
* Warning: the 1 ns edge and CACK were set while runs stopped with a NaN of the kit's
* PSP model at this ACK edge. Each carried a stopped run through and moved the stop to
* other runs, so neither is a cure (doc/failures.rst).
XBREQ req_seen req pmic 0 sg13g2_buf_1
AREQ [req_seen] [req_logic] pmic_in
AACK req_logic ack_logic pmic_delay
AACKOUT [ack_logic] [ack_drive] pmic_out
XBACK ack ack_drive pmic 0 sg13g2_buf_1
CACK ack 0 20f
.model pmic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model pmic_delay d_buffer(rise_delay=1u fall_delay=1u)
.model pmic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
CREQ req 0 20f
XBMISS miss_seen miss pmic 0 sg13g2_buf_1
CMISS miss 0 20f

* DUT
XDUT vdd 0 vpre vth rst_n ack req miss patleak
* simulation aid: a DC path for the floating plate, about 10 fA during a decay
RPLATE xdut.xcore.plate xdut.sn {rplate}

* SHUNT RETURN
* The configuration's rshunt (1e13 Ohm from every node) gives floating stack nodes in the
* kit cells a DC path; without it ngspice stops at edges. These sources return its 80 fA
* to the four nodes whose leakage is measured, four times the target cell's own leakage
* at ss_cold.
BSHUNTSN 0 xdut.sn I = v(xdut.sn) / {rshunt}
BSHUNTPLATE 0 xdut.xcore.plate I = v(xdut.xcore.plate) / {rshunt}
BSHUNTCELL 0 cell I = v(cell) / {rshunt}
BSHUNTMONITOR 0 monitor I = v(monitor) / {rshunt}

* TARGET CELL
* written to VPRE with the word line at VPP for 2 us; the bit line is released 0.2 us after
* the word line falls, and R is timed from the later of the two falls
VWL wl_src 0 pwl(0 0 {twrite} 0 {twrite+0.1u} {vpp} {twrite+2u} {vpp} {twrite+2.1u} 0)
RWL wl_src wl 1k
VBL bl_src 0 pwl(0 0 {twrite-5u} 0 {twrite-4.9u} {vpre} {twrite+2.3u} {vpre} {twrite+2.4u} 0)
RBL bl_src bl 1k
XCELL wl bl cell 0 target_cell

* RUN LENGTH
* a second cell held at VPRE: its leakage sets R, and with it every time scale of the run
VMON monitor 0 {vpre}
XMONITOR 0 0 monitor 0 target_cell
