# patleak

patleak is a leakage-tracking refresh timer for the always-on domain of a
battery-backed PMIC, on IHP SG13G2 with sg13_lv devices, at 1.08 to 1.32 V and
0 to 70 C. It sets the refresh interval of a 1T1C memory from the leakage of a
replica of the memory's own storage nodes: 256 copies of the storage node, whose
cap_cmim plates float, leak through the same junction, subthreshold and
gate-overlap paths as the memory's cells. The refresh period therefore follows
the cells' retention over process and temperature, where a fixed oscillator must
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
                                                 | start-up, ramp-end RDY          |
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
- A lost VPRE, a VPRE dip during a pulse, or VTH above VPRE keeps FIRE high, and
  the one-shot then repeats its pulse after each hold-off. REQ and MISS show a
  refresh storm, which is safe. VTH far below VPRE stops the timer, and no refresh
  follows.
- The replica's leakage is drawn from VPRE, not VDD (see `ivpre_na`).

## Results

Every figure below comes from a whole `signoff run signoff/patleak.toml` of this
design made before it landed, except the start-up figures, which come from
`signoff sim signoff/patleak.toml startup` after that deck's edges were mended; the
CI run of the same files prints the same figures. All are from the schematic:
transistor-level blocks, estimated wire loads and the logic mapped to kit cells. The core is drawn (`layout/patleak_core.py`, see below), but the
timer decks do not load its extracted netlist yet, so there is no extracted column
for the timer. The real-number model is not built, so there is no model column.
"stops" means that ngspice ended the run with "timestep too small" (a NaN of the
kit's PSP model), so the run gave no figure; `signoff/pending` holds every such
row with its reason.

| Row (bench) | Limit | tt | ff_hot | fs_hot | sf_cold | ss_cold | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| function (timer, cycles) | at least 3 | 3 | 3 | 3 | stops | stops | |
| ratio (timer) | 0.25 to 0.8 | 0.581 | 0.624 | 0.614 | stops | stops | |
| ratio_typ (timer) | 0.35 to 0.65 at tt | 0.581 | | | | | ratio_mismatch_typ, 25 C: 18 of 20 samples cycle, 0.380 to 0.472, mean 0.433; sample 5 never starts (RDY stays low), sample 17 stops |
| mismatch (timer, sigma/mean) | at most 12% at 70 C | | | | | | 17 of 20 samples at 70 C ran, 0.413 to 0.508, mean 0.474, 5.5%; 3 stop |
| tempco (tempco) | at least 8 | 9.95 | | | | | |
| supply (supply) | at most 15% | 0.14% | | | | | |
| startup (startup, 10 us / 1 ms ramp) | at most 2 ms | 0.25 / 0.72 ms | 0.15 / 0.49 ms | 0.18 / 1.04 ms | 0.31 / 0.49 ms | 0.35 / 1.07 ms | |
| current (timer) | at most 80 nA at tt | 30.6 nA | | | | | |
| current_hot (timer, stretch) | at most 150 nA | | 185 nA | | | | |
| ratio_stretch (timer, stretch) | 0.3 to 0.7 | 0.581 | 0.624 | 0.614 | stops | stops | |

The timer decks stop at the fourth rising PRE after the power-up pulse, so "cycles"
is at most 3. Other figures, from the same run:

| Figure (bench) | tt | ff_hot | fs_hot | sf_cold | ss_cold |
|---|---|---|---|---|---|
| period (timer) | 996 us | 10.27 us | 33.8 us | stops | stops |
| target-cell retention R (timer) | 1714 us | 16.45 us | 55.0 us | stops | stops |
| VPRE current, the replica's leakage (timer) | 0.61 nA | 57 nA | 19 nA | stops | stops |
| PLATE minus SN, change over the periods (timer) | 0.07 mV | 0.001 mV | 0.002 mV | stops | stops |
| repeated pulses, VTH at 0.85 V / VPRE lost (storm_vth / storm_vpre) | 4 / 4 | 4 / 4 | none / 4 | 4 / 4 | none / stops |
| trip error at the corner's slope (comp) | +1.0 mV | +0.5 mV | +0.4 mV | +1.7 mV | +2.2 mV |
| FIRE after INP crosses INM (comp) | -10 us | -0.05 us | -0.13 us | -494 us | -3185 us |
| first-stage gain at the trip (comp_gain) | 13.6 | 11.6 | 13.5 | 12.6 | 10.7 |
| trip error at VDD 0.82 V (comp_vmin) | -3.6 mV | -2.8 mV | -17.3 mV | +0.8 mV | +1.4 mV |
| precharge pulse (oneshot) | 2.37 us | 0.88 us | 1.81 us | 2.44 us | 4.85 us |
| SN against VPRE at the pulse's end (oneshot) | -0.06 mV | +0.10 mV | -0.02 mV | -0.07 mV | -0.06 mV |
| charge a pulse, with PRE_B, the switch and the logic (oneshot) | 0.18 pC | 0.19 pC | 0.16 pC | 0.20 pC | 0.16 pC |
| hold-off (oneshot) | 12.3 us | 5.0 us | 9.1 us | 13.1 us | 21.0 us |
| PRE rise / fall at the logic's clock pins (oneshot) | 0.73 / 0.43 ns | 0.53 / 0.35 ns | 1.01 / 0.52 ns | 0.55 / 0.38 ns | 1.12 / 0.65 ns |
| RDY rises / falls at VDD (bias_level) | 0.95 / 0.89 V | 0.92 / 0.87 V | 1.02 / 0.96 V | 0.88 / 0.83 V | 0.98 / 0.92 V |
| bias supply current with RDY (bias) | 18.6 nA | 37.1 nA | 24.9 nA | 16.3 nA | 12.2 nA |
| IB_COMP mirror error (bias_op) | 0.43% | 0.65% | 0.41% | 0.47% | 0.30% |

A negative comparator delay is an early trip: the trip advance leads the decay by a
little at the fast corners, and at the cold corners a sub-millivolt offset over a
slope of under a microvolt a microsecond reads as milliseconds.

The drawn core (`signoff run signoff/core.toml`, extracted layout): 132.5 by 95.4 um
(12,643 um2), DRC clean in the kit's deck, trip error +0.2 mV at tt, -14.6 mV at
ff_hot, -8.1 mV at fs_hot, +1.6 mV at sf_cold and +2.1 mV at ss_cold (limit 20 mV).
LVS stays open (see below). The plot is `doc/patleak_core.png`.

Known limits of this state:

- Runs still stop with "timestep too small", a NaN of the kit's PSP model (it has
  no Newton limiting); which run stops depends on the path. Two places recur: 1 us
  after a falling PRE, where the testbench's answer on ACK reaches the logic's ACK
  flop (3 of the 20 samples at 70 C, sample 17 at 25 C, the ss_cold storm deck),
  and the comparator's trip at the cold corners, where SN is 2 to 3 mV above VTH
  (the sf_cold and ss_cold timers and the PLATE-path deck). Every one of these runs
  except the PLATE-path deck ran through in an earlier state (the sf_cold timer with
  a hold-off three times longer, which set the period at ff_hot; the 70 C samples,
  sample 17 and the ss_cold storm deck at the last landing), so they stand as
  regressions of this state's blocks, not yet mended.
- RDY's thresholds follow VTH, since its detector is a replica of the comparator's
  first stage. With VTH at 0.85 V (above VPRE, a fault) and VDD at 1.08 V RDY never
  rises, so PRE stays high and no refresh is asked for, where the one-shot should
  storm (storm_vth at fs_hot and ss_cold). Under mismatch one sample of 20 at tt
  never raises RDY at 1.2 V. Both are failures of the new detector, not yet mended.
- At ff_hot the current is 185 nA, above the 150 nA stretch row.
- The core's LVS refuses the schematic's bare unit capacitors and estimated wire
  loads as ideal elements; the extracted netlist brings back the kit's cap_cmim, on
  which PLATE drifts (`doc/failures.rst`).
- The array written with m=256 (a planted fault) is not caught, and the drawn core's
  LVS would not catch it either, since the kit's netgen set-up merges parallel
  devices.
- The testbenches add three simulation aids, each stated in its deck: 1e12 Ohm from
  PLATE to SN, rshunt of 1e13 Ohm on every node with its current returned to SN,
  PLATE, the target cell and the run-length monitor, and breakpoints through the
  supply ramp and start-up.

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
and `make doc/patleak_core.png` redraws the layout plot. `.ci/run`
installs the system packages, runs `make test` and prints `signoff/pending`.
The last whole run of `.ci/run` on a clean clone took 2122 s on 8 cores (core
configuration about 7 minutes, spec of the timer 1328 s, faults 407 s) and 208
minutes of CPU (the user time of `time bash .ci/run`), over the 200 minutes aimed
at; the run before it, of the same netlists, took 2001 s and 198 minutes. Both ended
in `SIGNOFF OPEN` for both configurations: everything that fails stands in
`signoff/pending`. The 40 mismatch samples take most of it, at about 2.5 minutes a
run; on a machine with 2 cores the same run would take about 105 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: unit, array (generated by `scripts/make_array.py`), comparator, core, one-shot, bias, top level |
| `rtl/` | `patleak_ctrl.sv`, mapped by Yosys to kit cells and written for ngspice by `scripts/gate_netlist.py` |
| `bench/` | ngspice testbenches, one measurement a deck; `timer_fixture.spice` holds what the timer decks share |
| `patleak/` | the period extractor, product code read by the timer benches' post step |
| `layout/` | `patleak_core.py`, the klayout.db script that draws the core with the kit's PCells, reading its sizes from the netlists |
| `signoff/` | the sign-off configurations (`patleak.toml` for the whole timer, `core.toml` for the drawn core), the locked limits and corners, and `pending` |
| `sweeps/` | the crossed-corner configuration, run by `make crossed` outside CI |
| `doc/` | the design review table, the design failures, the crossed corners and the layout plot |
| `tests/` | pytest tests of the extractor, and the planted faults |
