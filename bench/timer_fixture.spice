* Shared by the timer decks. The including deck sets tramp, twrite, vpre_early,
* vpre_pin, vth_pin and rplate before this file.
.param rshunt=1e13 $ equal to the rshunt option of signoff/patleak.toml
.include spice/patleak.spice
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
* Breakpoints every 2 us through the first 0.5 ms after the ramp. At ss_cold the step had
* grown to 32 us when RDY snapped high, and RDY's Newton iterate ran to 994 V and then
* to a NaN of the kit's PSP model. A pulse of zero width sets no breakpoints in ngspice,
* so this one has a width.
.param start_cycles={floor((min(tramp, 0.1m) + 0.5m) / 8u)}
VSTART start_steps 0 pulse(0 1n 0 2u 2u 2u 8u {start_cycles})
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
* Held through the ramp, then released by a kit buffer through 10 kOhm and 0.5 pF, as ACK
* is below. Straight from the source the buffer's input crossed in one step at ss_cold and
* the reset flops' iterates ran to -5 V and a NaN of the kit's PSP model.
VRST rst_src 0 pwl(0 0 {tramp+5u} 0 {tramp+5.1u} {vdd})
RRSTIN rst_src rst_in 10k
CRSTIN rst_in 0 0.5p
XBRST rst_n rst_in pmic 0 sg13g2_buf_1
CRST rst_n 0 20f

* PMIC
* Answers each request 1 us later through a kit buffer, whose input is reached through
* 10 kOhm and 0.5 pF. ACK and RST_N carry the same 20 fF of wire as REQ and MISS.
* The RC is there for the solver. Fed straight from the bridge, the buffer's input went
* rail to rail inside one time step, its first inverter took a Newton iterate near -5 V
* and the ACK flop's nodes followed to a NaN of the kit's PSP model. ACK keeps the
* buffer's own 0.3 ns edge.
* Warning: 5 ns is not enough. The step after the bridge's event still crosses it whole in
* some runs, which stop here (signoff/pending); 50 ns carried two of them through in a
* trial outside CI.
XBREQ req_seen req pmic 0 sg13g2_buf_1
AREQ [req_seen] [req_logic] pmic_in
AACK req_logic ack_logic pmic_delay
AACKOUT [ack_logic] [ack_drive] pmic_out
RACKIN ack_drive ack_in 10k
CACKIN ack_in 0 0.5p
XBACK ack ack_in pmic 0 sg13g2_buf_1
CACK ack 0 20f
.model pmic_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model pmic_delay d_buffer(rise_delay=1u fall_delay=1u)
.model pmic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
CREQ req 0 20f
XBMISS miss_seen miss pmic 0 sg13g2_buf_1
CMISS miss 0 20f

* DUT
XDUT vdd 0 vpre vth rst_n ack req miss patleak
* Simulation aid: a DC path for the floating plate. PLATE starts some 13 mV below SN
* (its wiring against the unit MIMs), and the aid relaxes that offset with a time constant
* of about 5 s at 1e13 Ohm, drawing about 1 fA from SN. At 1e12 Ohm the offset moved by
* 5 mV over the three ss_cold periods.
RPLATE xdut.xcore.plate xdut.sn {rplate}

* SHUNT RETURN
* The configuration's rshunt (1e13 Ohm from every node) gives floating stack nodes in the
* kit cells a DC path; without it ngspice stops at edges. These sources return its 80 fA
* to the four nodes whose leakage is measured, four times the target cell's own leakage
* at ss_cold. PLATE's return also covers the inner node of each of the 256 unit MIMs,
* which sits on PLATE's side of the cap_cmim's series resistor at PLATE's voltage.
BSHUNTSN 0 xdut.sn I = v(xdut.sn) / {rshunt}
BSHUNTPLATE 0 xdut.xcore.plate I = 257 * v(xdut.xcore.plate) / {rshunt}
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

* PLATE SERIES RESISTORS
* Each unit MIM is the kit's cap_cmim, 55 mOhm in series with the core capacitor. 256 such
* links on the floating PLATE leave its charge to round-off, and PLATE and SN drift. The
* deck sets each to 1 kOhm (2 ps with the unit's 2 fF), which keeps the matrix well
* conditioned and moves no figure. The names are the extracted core's, written to
* plate_units.spice by scripts/plate_units.py. A layout change renumbers them, and the
* run then ends before its analysis. Runs with
* signoff's --schematic take --at schematic_core=1 for the schematic's names. A reset
* undoes alter but keeps plate_units, so a deck that resets repeats the foreach loop after
* each reset.
.include bench/plate_units.spice
.param schematic_core=0
.csparam schematic_core={schematic_core}
.control
if schematic_core
  set plate_units = ( )
  let unit = 0
  while unit lt 256
    set index = "$&unit"
    set plate_units = ( $plate_units xarray.xu{$index}.xc )
    let unit = unit + 1
  end
else
  set plate_units = ( $extracted_units )
end
let altered = 0
foreach unit $plate_units
  alter @r.xdut.xcore.{$unit}.r1[resistance] = 1k
  let altered = altered + @r.xdut.xcore.{$unit}.r1[resistance]
end
* a stale name only prints an error, so the run is ended here
if altered ne 256k
  echo "PLATE resistors: a unit MIM name is missing, rerun scripts/plate_units.py"
  quit 1
end
.endc
