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

Every figure below is from the schematic (transistor-level blocks, estimated wire
loads, the logic mapped to kit cells). Each is printed by the bench named in the
first column, run through signoff at that corner, as `signoff run
signoff/patleak.toml` runs it in CI. The core is not drawn yet, so there is no
extracted view, and the real-number model is not built, so there is no model view.
"stops" means that ngspice ended the run with "timestep too small" (a NaN in the
kit's PSP model), so the run gave no figure; `signoff/pending` holds each such row.

| Row (bench) | Limit | tt | ff_hot | fs_hot | sf_cold | ss_cold | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| function (timer, cycles) | at least 3 | 4 | 4 | 4 | 4 | stops | |
| ratio (timer) | 0.25 to 0.8 | 0.503 | 0.715 | 0.601 | 0.494 | stops | |
| ratio_typ (timer) | 0.35 to 0.65 at tt | 0.503 | | | | | row ratio_mismatch_typ, 25 C: 17 of 20 samples ran, 0.343 to 0.414, mean 0.369, samples 3 and 10 below 0.35, 3 stop |
| mismatch (timer, sigma/mean) | at most 12% at 70 C | | | | | | 4.2% over 20 samples at 70 C (0.407 to 0.475, mean 0.438) |
| tempco (tempco) | at least 8 | 9.26 | | | | | |
| supply (supply) | at most 15% | 0.073% | | | | | |
| startup (startup, 10 us / 1 ms ramp) | at most 2 ms | 0.30 / 1.26 ms | 0.23 / 1.18 ms | 0.29 / 1.23 ms | 0.34 / 1.30 ms | 0.43 / 1.38 ms | |
| current (timer) | at most 80 nA at tt | 41.3 nA | | | | | |
| current_hot (timer, stretch) | at most 150 nA | | 2733 nA | | | | |
| ratio_stretch (timer, stretch) | 0.3 to 0.7 | 0.503 | 0.715 | 0.601 | 0.494 | stops | |

The timer decks stop at the fifth rising PRE after the power-up pulse, so "cycles"
is at most 4. Other figures of the same runs:

| Figure (bench) | tt | ff_hot | fs_hot | sf_cold | ss_cold |
|---|---|---|---|---|---|
| period (timer) | 863 us | 13.2 us | 34.3 us | 23.4 ms | stops |
| target-cell retention R (timer) | 1716 us | 18.4 us | 57.0 us | 47.3 ms | stops |
| shortest period over R (timer) | 0.503 | 0.713 | 0.601 | 0.494 | stops |
| VPRE current, the replica's leakage (timer) | 0.61 nA | 57 nA | 19 nA | 0.021 nA | stops |
| VDD current over the periods run (timer) | 41.3 nA | 2733 nA | 119 nA | 33.4 nA | stops |
| repeated pulses, VTH at 0.85 V / VPRE lost (storm_vth / storm_vpre) | 4 / 4 | 4 / 4 | stops / 4 | 4 / 4 | 4 / 4 |
| comparator trip error at the corner's slope (comp) | +0.19 mV | -9.4 mV | -6.9 mV | +1.5 mV | -0.4 mV |
| PRE rise / fall at the logic's clock pins (oneshot) | 0.19 / 0.19 ns | 0.14 / 0.16 ns | 0.25 / 0.23 ns | 0.14 / 0.17 ns | 0.27 / 0.29 ns |
| precharge pulse (oneshot) | 6.3 us | 3.3 us | 4.0 us | 5.9 us | see below |
| IB_COMP mirror error (bias_op) | 0.43% | 0.65% | 0.41% | 0.47% | 0.30% |

Known limits of this first cut:

- ngspice still stops now and then with "timestep too small". ngspice's debug
  output shows NaN node voltages at the stop, which comes from one runaway Newton
  iterate in the kit's PSP model (it has no limiting). Which run stops depends on
  the path, not on the maximum step. Every stop of a timer deck so far came exactly
  1 us after a falling PRE, where the testbench's answer on ACK reaches the logic's
  ACK flop: the ss_cold timer and 3 of the 20 mismatch samples at 25 C stop this
  way. The storm deck with VTH high stops at fs_hot, 0.296 ms into its pulse train.
  Both the ss_cold timer and that storm run went through before ACK got its 20 fF
  wire load. The load was kept because without it a 70 C mismatch sample stopped at
  the same kind of edge, so these two stops are a regression of that change, still
  to be mended.
- At ff_hot and fs_hot the four periods that the timer runs lie inside the RDY
  stage's start-up current (several microamps for about 80 us around RDY's rise at
  ff_hot), so the VDD current there is not a settled figure.
- At ff_hot the ratio is 0.715, above the 0.7 of the stretch row: the comparator's
  delay, the way from FIRE to PRE and the 3.3 us pulse are dead time.
- The nominal ratio at tt is 0.503. With mismatch the mean at 25 C is 0.369 over
  17 samples, and two samples fall below 0.35. The ballast is not yet re-centred.
- At ss_cold the one-shot bench's first normal FIRE (at 200 us) falls inside the
  first pulse from RDY, which lasts 98 us there, so the bench reads no pulse for it
  (pulses_per_fire of -1).
- Of the two planted faults, the precharge switch's gate on PRE is caught by
  function_tt (no cycle after the power-up pulse). The array written with m=256 is
  not caught: the kit scales the mismatch draw by the whole area of the 256
  devices, so that array spreads about as little as the real one (4.9% against
  4.2%) and only its mean ratio moves (0.541 against 0.438 at 70 C).
- The testbenches add three simulation aids, each stated in its deck: 1e12 Ohm from
  PLATE to SN, rshunt of 1e13 Ohm on every node with its current returned to SN,
  PLATE, the target cell and the run-length monitor, and breakpoints through the
  supply ramp and start-up.

## Tools

The project needs, on PATH or in the environment:

- `signoff`, the sign-off command (`signoff help`). Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
  stands in `signoff/pending`.
- ngspice 45, with the kit's PSP models compiled for it (OSDI).
- the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Yosys with `read_slang` built in, to map the logic to kit cells.
- Python 3 with numpy and pytest (`requirements.txt`), and GNU make.

## Commands

    make timer     # the timer at typical: period, retention and their ratio
    make test      # pytest, then signoff run on every configuration in signoff/

Both install the Python packages and build the logic netlist first. `.ci/run`
installs the system packages, runs `make test` and prints `signoff/pending`.
The last whole run of `.ci/run` on a clean clone took 3944 s on 8 cores (spec 3067 s,
faults 873 s) and 454 minutes of CPU (the user time of `time bash .ci/run`), and
ended in `SIGNOFF OPEN`: everything that fails stands in `signoff/pending`. The 40
mismatch samples and the 20 samples of the planted m=256 array take most of it, at
about 7 minutes a run. On a machine with 2 cores the same run would not finish in
two hours.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: unit, array (generated by `scripts/make_array.py`), comparator, core, one-shot, bias, top level |
| `rtl/` | `patleak_ctrl.sv`, mapped by Yosys to kit cells and written for ngspice by `scripts/gate_netlist.py` |
| `bench/` | ngspice testbenches, one measurement a deck; `timer_fixture.spice` holds what the timer decks share |
| `patleak/` | the period extractor, product code read by the timer benches' post step |
| `signoff/` | the sign-off configuration, the locked limits and corners, and `pending` |
| `doc/` | the design review table and the design failures |
| `tests/` | pytest tests of the extractor, and the planted faults |
