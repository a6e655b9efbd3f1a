# patleak

patleak is a leakage-tracking refresh timer for the always-on domain of a
battery-backed PMIC, on IHP SG13G2 with sg13_lv devices, at 1.08 to 1.32 V and
0 to 70 C. It sets the refresh interval of a 1T1C memory from the leakage of a
replica of the memory's own storage nodes: 256 copies of the storage node, whose
cap_cmim plates float, leak through the same junction, subthreshold and
gate-overlap paths as the memory's cells with their word line and bit line at VSS.
The refresh period therefore follows the retention of cells held that way over
process and temperature, where a fixed oscillator must
be set for 70 C at the fast corner and refreshes far too often at room
temperature.

```
  VPRE --[PMOS switch]--+-- SN (about 5 pF) ---------+
              ^         |                            |
              |    256 units + ballast          +----v------+  FIRE  +----------+  PRE  +------+--> REQ
              |    (patleak_array)              | comparator|------->| one-shot |------>| ctrl |--> MISS
              |                        VTH ---->| two-stage |        | starved  |       |      |<-- ACK
              |                                 +-----^-----+        +-^---^--^-+       +------+<-- RST_N
              +---------------------------------------|------PRE_B-----+   |  |
                      patleak_core                    | IB_COMP       IB_OS| RDY
                                                 +----+--------------------+--+----+
                                                 | beta multiplier on rhigh,       |
                                                 | start-up, supply-level RDY      |
                                                 +---------------------------------+
```

SN is precharged to VPRE and left to leak. When it has lost 100 mV the
comparator fires, the one-shot precharges SN again, and the logic raises a
refresh request. The ballast cap_cmim sets how much charge SN holds, and with it
the ratio of the period to the cells' retention. The technique follows the
plate-floating leakage-monitoring timer of H. Yamauchi, "Studies on Low Power
Technologies for Battery-Operated Semiconductor Random Access Memories"
(doctoral thesis, Kyushu University, 1997), abstract, item 2.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | always-on, 1.08 to 1.32 V | through the PMIC's 10 Ohm, 1 nF at the pin |
| VSS | supply | ground | |
| VPRE | analog input | PMIC reference, 0.8 V | precharge level; the replica's leakage is drawn from it |
| VTH | analog input | PMIC reference, 0.7 V | comparator threshold, 100 mV below VPRE |
| RST_N | input | VDD | asynchronous reset of REQ, MISS and the ACK sample |
| ACK | input | VDD, asynchronous | the PMIC sets ACK equal to REQ once it has refreshed the memory |
| REQ | output | VDD | toggles when a refresh is due |
| MISS | output | VDD | set when a period ends with a request still open; cleared by RST_N only |

Interface rules:

- A request is open while REQ differs from ACK. At each precharge pulse ACK is
  sampled on PRE's rising edge. On PRE's falling edge REQ toggles if the sampled
  ACK equals REQ; otherwise REQ holds and MISS is set, so an open request is never
  withdrawn.
- RST_N clears an open request together with MISS. The PMIC must therefore refresh
  the whole memory once, unasked, after every release of RST_N.
- A dip of VDD below RDY's falling threshold sets MISS (brown-out row), but a loss of
  VDD loses REQ, MISS and the ACK sample, so the PMIC must hold RST_N low until VDD is
  back, and then refresh the whole memory once.
- A lost VPRE, a VPRE dip during a pulse, or VTH above VPRE keeps FIRE high, and
  the one-shot then repeats its pulse after each hold-off. REQ and MISS show a
  refresh storm, which is safe. VTH far below VPRE stops the timer, and no refresh
  follows.
- The replica's leakage is drawn from VPRE, not VDD (see `ivpre_na`).

## Results

Every figure below comes from one whole `signoff run signoff/patleak.toml` of this
design made before it landed (`make test` on a copy of the tree); the CI run of the
same files prints the same figures. The timer-type decks (timer, tempco, supply,
startup, storm, brown-out, hold) simulate the drawn core's extracted netlist
(capacitance extraction of `layout/patleak_core.py`: array, comparator and switch),
with the bias, the one-shot and the logic (mapped to kit cells) as schematics with
estimated wire loads. The block benches (comp, oneshot, bias) are schematic. signoff
labels every figure of this configuration "schematic", because it holds schematic
blocks; the extracted core is what the timer decks load. The real-number model is not
built, so there is no model column. "stops" means that ngspice ended the run with
"timestep too small" (a NaN of the kit's PSP model), so the run gave no figure;
`signoff/pending` holds every such row with its reason. The ratio rows use a target
cell whose word line and bit line sit at VSS through retention, the worst case for a
stored one. A memory that holds its bit lines above VSS or its word lines below VSS in
standby leaks less and retains longer, so the timer refreshes it earlier than it needs.

| Row (bench) | Limit | tt | ff_hot | fs_hot | sf_cold | ss_cold | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| function (timer, cycles, extracted core) | at least 3 | 3 | 3 | 3 | 3 | stops | |
| ratio (timer, extracted core) | 0.25 to 0.8 | 0.595 | 0.697 | 0.662 | 0.593 | stops | |
| ratio_typ (timer, extracted core) | 0.35 to 0.65 at tt | 0.595 | | | | | ratio_mismatch_typ, 25 C: 19 of 20 samples, 0.376 to 0.467, mean 0.429; sample 3 stops |
| mismatch (timer, sigma/mean, extracted core) | at most 12% at 70 C | | | | | | all 20 samples, 0.436 to 0.516, mean 0.482, 5.2% |
| tempco (tempco) | at least 8 | 9.77 | | | | | |
| supply (supply) | at most 15% | 0.15% | | | | | |
| startup (startup, 10 us / 1 ms ramp of VDD and VTH together, VPRE with them or up first) | at most 2 ms | 0.22 / 0.49 ms | 0.14 / 0.35 ms | 0.15 / 0.69 ms | 0.28 / 0.42 ms | 0.30 ms / stops | |
| current (timer) | at most 80 nA at tt | 31.5 nA | | | | | |
| current_hot (timer, stretch) | at most 150 nA | | 183 nA | | | | |
| ratio_stretch (timer, stretch) | 0.3 to 0.7 | 0.595 | 0.697 | 0.662 | 0.593 | stops | |

The start-up deck ramps VTH together with VDD in both of its runs, and VPRE with them
in one run and up before VDD in the other. RDY's rising threshold follows VTH, so on the
1 ms ramp RDY and the first pulse come while VDD is still rising. With VTH up before
VDD, RDY waits until VDD has passed its rising threshold (0.877 to 0.909 V over the
corners with VTH at 0.7 V, bias_level), so on the 1 ms ramp the first pulse comes later
than the figures above show. No timer deck runs that order of power-up, so the
startup row does not cover it.

The timer decks stop at the fourth rising PRE after the power-up pulse, so "cycles"
is at most 3. Other figures, from the same run:

| Figure (bench) | tt | ff_hot | fs_hot | sf_cold | ss_cold |
|---|---|---|---|---|---|
| period (timer, extracted core) | 1020 us | 11.46 us | 36.4 us | 28.02 ms | stops |
| target-cell retention R (timer) | 1714 us | 16.44 us | 55.0 us | 47.28 ms | stops |
| VPRE current, the replica's leakage (timer) | 0.60 nA | 57 nA | 19 nA | 0.022 nA | stops |
| PLATE minus SN, change over the periods (timer) | 0.005 mV | under 0.001 mV | under 0.001 mV | 0.045 mV | stops |
| repeated pulses, VTH at 0.85 V / VPRE lost (storm_vth / storm_vpre) | 4 / 4 | 4 / 4 | 4 / 4 | stops / 4 | 4 / 4 |
| brown-out, VDD to 0.6 V for 50 us: RDY at the dip's end, MISS set, pulse after the return (brownout) | 0.0 mV, yes, 0.23 ms | | | | 0.0 mV, yes, 0.30 ms |
| period change with VDD held 20 mV above RDY's fall (hold) | +1.3% at 0.87 V | | +2.1% at 0.89 V | | |
| trip error at the corner's slope (comp) | +1.0 mV | +1.4 mV | +1.0 mV | +1.7 mV | +2.2 mV |
| FIRE after INP crosses INM (comp) | | -0.14 us | -0.32 us | | |
| first-stage gain at the trip (comp_gain) | 13.6 | 11.6 | 13.5 | 12.6 | 10.7 |
| trip error at VDD 0.82 V (comp_vmin) | -3.6 mV | -1.8 mV | -16.7 mV | +0.8 mV | +1.4 mV |
| precharge pulse (oneshot) | 2.37 us | 0.88 us | 1.81 us | 2.44 us | 4.85 us |
| SN against VPRE at the pulse's end (oneshot) | -0.06 mV | +0.10 mV | -0.02 mV | -0.07 mV | -0.06 mV |
| charge a pulse, with PRE_B, the switch and the logic (oneshot) | | 0.19 pC | | | |
| hold-off (oneshot) | 12.3 us | 5.0 us | 9.1 us | 13.1 us | 20.9 us |
| PRE rise / fall at the logic's clock pins (oneshot) | 0.73 / 0.43 ns | 0.53 / 0.35 ns | 1.01 / 0.52 ns | 0.55 / 0.38 ns | 1.12 / 0.65 ns |
| pulses for a FIRE that rises over 70 us (oneshot_slow) | | | | 1 | 1 |
| RDY rises / falls at VDD (bias_level) | 0.885 / 0.849 V | 0.877 / 0.838 V | 0.909 / 0.869 V | 0.880 / 0.846 V | 0.901 / 0.866 V |
| RDY rises at VDD with VTH at 0.85 V (bias_level) | 1.035 V | 1.030 V | 1.057 V | 1.032 V | 1.050 V |
| bias supply current with RDY (bias) | 19.4 nA | 36.5 nA | 25.1 nA | 17.7 nA | 13.9 nA |
| IB_COMP mirror error (bias_op) | 0.43% | 0.65% | 0.41% | 0.47% | 0.30% |

Under mismatch (20 samples at tt, bias_level) RDY rises at 0.875 to 0.896 V and falls at
0.842 to 0.855 V at 25 C, and at 0.900 to 0.922 V and 0.863 to 0.878 V at 70 C.

A negative comparator delay is an early trip: the trip advance leads the decay by a
little at the fast corners.

The drawn core (`signoff run signoff/core.toml`, extracted layout): 132.5 by 95.4 um
(12,643 um2), DRC clean in the kit's deck, LVS matched (netgen: circuits match uniquely), trip error on the
extracted core +0.3 mV at tt, -11.9 mV at ff_hot, -6.6 mV at fs_hot, +1.6 mV at sf_cold
and +2.1 mV at ss_cold (limit 20 mV). A planted layout fault (the dummy units drawn
with the replica unit's drain stack) is caught by LVS. The plot is
`doc/patleak_core.png`. On the extracted core the tt period is 2.4% longer than on the
schematic (1020 against 996 us): the extracted wiring on SN is 165 fF against the 50 fF
that the schematic estimated, and at ff_hot the ratio rises from 0.624 to 0.697, since
the extracted comparator nodes (7 to 19 fF against 1 fF estimates) delay the trip.

Known limits of this state:

- Runs still stop with "timestep too small", a NaN of the kit's PSP model (it has
  no Newton limiting); which run stops depends on the path. A build of the PSP
  source that prints every runaway iterate (a diagnostic outside sign-off) traced the
  stops to steps that cross a fast edge whole: the testbench's kit buffers on ACK and
  RST_N, RDY's snap after start-up, and the comparator's trip at the cold corners. The
  buffers are now fed through 10 kOhm and 0.5 pF, the start-up has breakpoints every
  2 us, and the cold corners' decay step is R/2000. The ACK edge still stops four runs
  (the ss_cold timer and PLATE-path deck, one 25 C mismatch sample, the sf_cold storm
  deck), and the ss_cold start-up with a 1 ms ramp stops in the one-shot's width timer.
  Each of these ran through in an earlier state, so they stand as regressions, not yet
  mended.
- At ff_hot the current is 183 nA, above the 150 nA stretch row.
- The pulse lasts 1.15 us at ff_hot with 1.08 V (a crossed corner), beyond the 1 us
  that the dead-time row holds at ff_hot.
- The array written with m=256 (a planted fault) is not caught: the timer decks load
  the extracted core, and the kit's netgen set-up merges parallel devices in LVS.
- The testbenches add simulation aids, each stated in its deck: 1e13 Ohm from PLATE
  to SN, rshunt of 1e13 Ohm on every node with its current returned to SN, PLATE (and
  the 256 unit capacitors' inner nodes), the target cell and the run-length monitor,
  the unit capacitors' 55 mOhm series resistors raised to 1 kOhm, the RCs in front of
  the testbench's ACK and RST_N buffers, and breakpoints through start-up.

Crossed corners (slow transistors at 1.32 V, fast ones at 1.08 V, passives at the
opposite extreme) are in `doc/corners.rst`.

## Tools

The project needs, on PATH or in the environment:

- `signoff`, the sign-off command (`signoff help`). Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
  stands in `signoff/pending`.
- ngspice 45, with the kit's PSP models compiled for it (OSDI).
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Yosys with `read_slang` built in, to map the logic to kit cells.
- KLayout's Python module (`$PYTHON_EXE`, or `python3` where it has the module) and
  the kit's PCells, to draw the core; signoff brings Magic and netgen for its LVS
  and extraction.
- Python 3 with numpy and pytest (`requirements.txt`), and GNU make.

## Commands

    make timer     # the timer at typical: period, retention and their ratio
    make test      # pytest, then signoff run on every configuration in signoff/

Both install the Python packages and build the logic netlist and the core's layout
first. `make crossed` runs the crossed corners of `doc/corners.rst` (outside CI),
and `make doc/patleak_core.png` redraws the layout plot. The timer decks address
the 256 unit capacitors of the extracted core by name (`bench/plate_units.spice`), so
after any change of the layout run `signoff run signoff/core.toml` and then
`python3 scripts/plate_units.py build/signoff/core/netlists/patleak_core.spice >
bench/plate_units.spice`; a stale list ends every timer run at once. `.ci/run`
installs the system packages, runs `make test` and prints `signoff/pending`.
The last whole run of `.ci/run` on a clean clone (nothing beside it, empty HOME) took
3763 s on 8 cores (core configuration about 13 minutes, of which its spec rows on the
extracted core take 772 s; spec of the timer 2828 s, faults 148 s) and 360 minutes of
CPU (the user time of `time bash .ci/run`), over the 200 minutes aimed at. An earlier
run of the same netlists and decks took 2248 s and 226 minutes. In that run the timer's
40 mismatch samples took about half of it, and the start-up deck and the two storm decks
most of the rest. On a machine with 2 cores the last run would take about three hours.
Both configurations ended in `SIGNOFF OPEN`, and everything that fails stands in
`signoff/pending`. The figures of its rows ratio_typ, tempco, supply, mismatch, current
and startup were compared with the results above and are equal.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: unit, array (generated by `scripts/make_array.py`), comparator, core, one-shot, bias, top level |
| `rtl/` | `patleak_ctrl.sv`, mapped by Yosys to kit cells and written for ngspice by `scripts/gate_netlist.py` |
| `bench/` | ngspice testbenches, one measurement a deck; `timer_fixture.spice` holds what the timer decks share, and `plate_units.spice` (generated by `scripts/plate_units.py`) the names of the extracted core's unit capacitors |
| `patleak/` | the period extractor, product code read by the timer benches' post step |
| `layout/` | `patleak_core.py`, the klayout.db script that draws the core with the kit's PCells, reading its sizes from the netlists |
| `signoff/` | the sign-off configurations (`patleak.toml` for the whole timer, `core.toml` for the drawn core), the locked limits and corners, and `pending` |
| `sweeps/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `doc/` | the design review table, the design failures, the crossed corners and the layout plot |
| `tests/` | pytest tests of the extractor, and the planted faults |
