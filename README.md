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
loads, the logic mapped to kit cells), printed by `signoff run signoff/patleak.toml`
with the bench named in the first column. The core is not drawn yet, so there is no
extracted view, and the real-number model is not built, so there is no model view.
"stops" means that ngspice ended the run with "timestep too small", so the run gave
no figure; `signoff/pending` holds each such row.

| Row (bench) | Limit | tt | ff_hot | fs_hot | sf_cold | ss_cold | Mismatch (tt) |
|---|---|---|---|---|---|---|---|
| function (timer, cycles) | at least 3 | 5 | 24 | 10 | stops | stops | |
| ratio (timer) | 0.25 to 0.8 | 0.524 | 0.722 | 0.605 | stops | stops | |
| ratio_typ (timer) | 0.35 to 0.65 at tt | 0.524 | | | | | 25 C: 13 of 20 samples ran, 0.360 to 0.408, mean 0.386 |
| mismatch (timer, sigma/mean) | at most 12% at 70 C | | | | | | 11 of 20 samples ran, 3.6% (mean 0.445) |
| tempco (tempco) | at least 8 | 9.11 | | | | | |
| supply (supply) | at most 15% | stops | | | | | |
| startup (startup, 10 us / 1 ms ramp) | at most 2 ms | 0.30 / 1.25 ms | stops | stops | 0.34 / 1.30 ms | 0.43 ms / stops | |
| current (timer) | at most 80 nA at tt | 41.3 nA | | | | | |
| current_hot (timer, stretch) | at most 150 nA | | 770 nA | | | | |
| ratio_stretch (timer, stretch) | 0.3 to 0.7 | 0.524 | 0.722 | 0.605 | stops | stops | |

Other figures of the same runs:

| Figure (bench) | tt | ff_hot | fs_hot |
|---|---|---|---|
| period (timer) | 901 us | 13.3 us | 34.5 us |
| target-cell retention R (timer) | 1720 us | 18.5 us | 57.1 us |
| shortest period over R (timer) | 0.520 | 0.720 | 0.605 |
| VPRE current, the replica's leakage (timer) | 0.58 nA | 57 nA | 19 nA |
| comparator trip error at the corner's slope (comp) | +0.09 mV | -11.3 mV | -7.8 mV |
| PRE rise / fall at the logic's clock pins (oneshot) | 0.19 / 0.20 ns | 0.14 / 0.17 ns | 0.26 / 0.24 ns |
| IB_COMP mirror error (bias_op) | 0.43% | 0.65% | 0.41% |

Known limits of this first cut:

- The whole timer runs at tt, ff_hot and fs_hot. At sf_cold and ss_cold, and in
  about half of the mismatch samples, ngspice stops with "timestep too small" at an
  edge (RDY, a comparator trip or a precharge pulse); see `doc/failures.rst`.
- ff_hot draws 770 nA, mostly the one-shot's switching charge (about 2.7 pC a
  pulse at a 13 us period), against the 150 nA stretch target.
- The nominal ratio at tt is 0.524; with mismatch the mean falls to about 0.39,
  close to the 0.35 limit. The ballast is not yet re-centred.
- The testbenches add three simulation aids, each stated in its deck: 1e12 Ohm from
  PLATE to SN, rshunt of 1e14 Ohm on every node with its current returned to SN,
  PLATE and the target cell, and breakpoints through the supply ramp and start-up.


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
The last whole run of `.ci/run` on a clean clone took 2389 s on 8 cores (spec 2140 s,
faults 247 s) and ended in `SIGNOFF OPEN`: everything that fails stands in
`signoff/pending`.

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
