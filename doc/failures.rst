Design failures
===============

Each failure met while designing patleak, with its cause and the fix. The runs
named are development runs of the benches in ``bench/``.

Netlists
--------

- **Storage node held by a huge junction.** The first target-cell deck gave AS
  and AD as ``0.1u``. The kit takes them in square metres, so the diffusion was
  0.1 mm2 and its capacitance held SN for seconds. Areas are now written with the
  ``p`` suffix (``0.051p`` is 0.051 um2).
- **Narrow and long nfets.** A 0.15 um wide nfet carries about three times its
  W/L share at ff_hot, and long sg13_lv nfets leak 1 to 4 nA when off at 70 C.
  Sinks built from 0.15 um stacks in the bias were three to four times too
  strong, and a long trigger nfet in the one-shot cut its pulse to 0.33 us. Full
  width units and minimum-length off devices fixed both.
- **Mirror ratio under DIBL.** Long nfet mirrors in the comparator copied 1.2 to
  1.55 times the diode current at high VDS. The output devices were narrowed.
- **Gate tunnelling on slow nodes.** An nfet gate on the bias's old delay node
  tunnelled about 4 nA/um2 at 1.32 V and 70 C and stalled the node short of VDD.
  Slowly charged nodes now drive PMOS gates or minimum-size nfet gates only.

Start-up and RDY
----------------

- **RDY rose with VDD.** The first RDY was a delay from a PTAT current charging a
  capacitor. On a 1 ms ramp at ff_hot the delay ran out before the ramp ended and
  RDY followed VDD up, and the delay's spread over corners (about 2.8 times) was
  too wide to fit between the end of a 1 ms ramp and 1.5 ms. RDY now comes from a
  detector that sees VDD stop rising, followed by a plain inverter chain.
- **RDY edge moved the bias.** NB and PB gated devices on fast RDY nodes moved
  IB_COMP by 2.4% at the edge. NB gated devices were taken off switching nodes.

- **Ramp detector on slow ramps.** The first RDY rose once VDD stopped rising, so on
  a ramp slower than about 3 ms (ff_hot) to 7 ms (ss_cold) it rose near 0.3 V and
  then followed VDD, and it never fell in a brown-out. RDY now comes from a level
  detector, a replica of the comparator's first stage with both gates on VTH, with
  hysteresis, and a timer that completes only on the bias's own current.
- **Crowbar current of the RDY stage.** An unstarved inverter whose input crawled drew
  up to 18.6 uA for 100 us at power-up at ff_hot. Every stage now switches one device
  against a unit sink, and RDY has a weak long pull-up; the start-up charge fell from
  about 580 pC to 1.5 to 3.3 pC.
- **NaN at a starved stage's middle node.** A level inverter with its starving device
  on the rail side stopped with a PSP NaN at ff_hot as its input fell. Stages are now
  one-sided, with no series middle node.
- **Latch glitch at power-up.** A latch from RDY to the timer held RDY at VDD from
  0.25 to 0.55 V of supply at fs_hot. The latch is gone.
- **Long nfets leak most when hot.** At VGS = 0 a 0.15 um wide nfet leaks 3.7 nA at
  L 1 um against 0.29 nA at minimum length at ff_hot, and the old RDY stage drew
  4.7 nA through one. Nfet switches are now minimum length and pfet switches long.
- **Narrow nfets are no fractional mirror.** A 0.15/18 um nfet carried about 0.56 of a
  0.5/10 um unit instead of a sixth (the inverse narrow-width effect). Ratios use
  whole unit devices only.
- **Slow detector from a big gate node.** A load and its copies at 0.3/40 um (84 um2)
  took about 200 us to settle at ss_cold. They are 0.15/20 um.

- **Refresh storm blocked at the lowest supply.** The level detector's pfet diode load
  set its threshold at VTH plus the load's VSG less the pair's VGS, 0.18 to 0.33 V
  above VTH over the corners. With VTH at 0.85 V (above VPRE) the rise passed 1.08 V at
  fs_hot and ss_cold, RDY never rose and no refresh was asked for where the timer
  should storm. An nfet level shift (XNLOAD, gate on VDD) now sets the offset from two
  nfet VGS that track, 0.18 to 0.21 V at every corner.
- **Too little margin under mismatch.** Six 0.15/20 um copies beat two unit sinks by
  only 1.5 times, and one mismatch sample of the timer at 25 C never raised RDY. The
  comparison now has a margin of two at saturation, tail and sink are one device
  size, and the hysteresis comes from switching two of six copies.
- **Short wide copies leak.** 8/0.5 um copies still out-pulled two sinks at VSG near 0
  at ff_hot, so SENSE stayed high at 0.6 V of supply. Copies are at least 1 um long.
- **Slow fall in a brown-out.** LOAD followed VDD through the copies' gates, and RDY
  took 35 us to fall at ss_cold. 30 fF on LOAD holds it. 0.2 pF, tried first, made the
  lag current on 1 and 10 ms ramps read as a ready replica, and RDY rose at 0.43 V.
- **Minimum-length switch on the hysteresis copies.** It leaked 0.17 nA at ff_hot and
  cut the hysteresis to 31.6 mV. It is 2 um long.

One-shot and comparator
-----------------------

- **Latch ring in the first one-shot.** Three latches (set, end, arm) flipped when
  a starved pull-down overcame a keeper. ngspice stopped at the end latch's flip at
  the same time for every maximum step from 1 to 5 us. The one-shot was rebuilt
  as two timing capacitors and inverter chains, with no latch, keeper or
  hysteresis.
- **Floating NAND node.** The one-shot's START NAND left its stack node drifting
  between 0.04 and 1.03 V. A transmission gate with a pull-down replaced it.
- **Bias nodes kicked by mirror drains.** Wide starving mirrors kicked IB and
  pbias through their drain overlap when a stage switched, which moved every other
  stage. 0.3 pF on both nodes and lengthened late stages fixed it.
- **Restart loop with FIRE stuck high.** Recharging the hold-off capacitor at the
  pulse's start closed a high-gain loop through the hold-off detector. The
  recharge is now starved and delayed by about 0.4 us.
- **Comparator hysteresis.** Positive feedback in the output inverter snapped when
  the creeping output reached its fold, and ngspice stopped there. FIRE now comes
  from gain alone through three foot-starved inverters. A 0.1 pF capacitor first
  placed on the first of them for the step control came out once abstol and chgtol
  were set to the design's level (see Simulation).

- **One pulse answered by none at ss_cold.** 0.3 pF and about 50 um2 of mirror gates
  sat on IB and pbias, so pbias took about 100 us to settle at 1.33 nA, the width
  source was still off at RDY, and the pulse from RDY lasted 98 us and swallowed the
  bench's first FIRE. The one-shot is now starved by NMOS mirrors of IB alone, with no
  pbias node and no bias capacitors.
- **Dead time at ff_hot.** The comparator fired 0.95 us past VTH, PRE rose 0.79 us
  after FIRE and the pulse lasted 3.42 us, 0.31 of R together. A latch on FIRE now
  starts the pulse near the nfet threshold, the pulse is 0.9 us at ff_hot, and the
  comparator's first stage has a gain of 11 to 14 at the trip.
- **PSP NaN at the pulse's end.** Regenerative loops of short devices snapped within
  one 40 to 60 ns step, and 3 to 6 of 6 perturbed ss_cold runs stopped. The loop is
  now a stack of long devices that collapses over tens of nanoseconds; 30 of 30
  perturbed runs completed.
- **Latch kick.** A weak keeper switched at its own long gate kicked the latch 0.4 V
  below VSS at every fall of PRE. The keeper is a short switch in series with an
  always-on long device.
- **Static current of long nfet gates.** A long nfet gate held at VDD tunnels about
  7 nA per um2 at ff_hot. Only short nfet gates sit at VDD.
- **Switch leakage into SN.** A 2 um switch leaks 0.66 to 0.77 pA into SN at sf_cold
  through gate-to-drain tunnelling, about 3.4% of the replica. The switch is 0.5 um;
  its 5.6 to 10.5 kOhm still settles SN to 0.1 mV in the pulse.
- **Hold-off longer than the period.** The hold-off was sized at least 10 us, but the
  period at ff_hot is about 10 us with the larger ballast, so the hold-off set the
  period there (ratio 0.88). The hold-off now runs at a quarter of IB (5 us at ff_hot,
  21 us at ss_cold), still above the comparator's slowest recovery (3.3 us at ss_cold).
- **Comparator lag at ff_hot.** Within the offset and current budgets the first stage
  still lagged the decay by about 10 mV at ff_hot. A feed-forward trip advance, 32
  copies of the access device leaking like the replica, feeds a quarter of their
  current into the first stage and trips it early by about the lag (11 mV at ff_hot,
  nothing at the cold corners).
- **Long input pair leaks into SN.** A pair 28 um long drew 0.28 pA of gate current at
  ss_cold, since tunnelling grows about as I times L squared. The pair is 2/10 um.
- **Gate current read from the simulation aid.** rshunt put 160 of the 185 fA that the
  comp_ig deck read at ss_cold on INP and on the model's internal gate node. That deck
  now raises rshunt out of reach.
- **Mirror output squeezed at ff_hot.** A wide second-stage device held FIRST within
  0.13 V of VDD and the gain fell to 5. The clamp is a stack of eight unit devices and
  the second stage three of the same in parallel, a fixed 24 to 1.
- **Load that costs supply headroom.** A W/L 0.1 load left the pair in triode below
  0.9 V at fs_hot. The load is W/L 0.4 at the same area.
- **Bench drivers that stop.** The kit buffer driving RST_N in the one-shot bench
  stopped 2 of 6 ss_cold runs with the same NaN. The bench drives RDY, RST_N and FIRE
  through 10 kOhm.

Simulation
----------

- **Regenerative flips stop ngspice.** Latches that flip when a slow starved node
  overcomes a keeper, and hysteresis loops, stopped the transient with "timestep
  too small" at the same time whatever the maximum step was: no solution was found
  near the last point. Forced flips of kit flip-flops with a sharp clock are fine.
  The bias was rebuilt without positive feedback, floating stack nodes or
  high-impedance comparison nodes, and slow nodes that cross a threshold carry
  about 0.1 pF, after which 180 runs at maximum steps from 10 to 200 us all
  converged.
- **Power-up of the kit latches.** Crossing VDD near 0.2 V in one step left the
  kit flip-flops' latches undecided and stopped the run. The decks were given
  breakpoint sources through the supply ramp, but those pulses had a width of zero,
  for which ngspice sets no breakpoints, so they never acted; the ramps run through
  with the present tolerances, and the sources are gone. The timer decks' start-up
  source has a width now (see the RDY snap below).
- **Slow edges into kit cells.** A 1 MOhm and 1 pF delay in front of a kit buffer,
  used for the testbench's PMIC answer, stopped the run at the buffer's slow
  crossing. The PMIC's delay is now a logic delay, so the buffer sees a sharp edge.
- **Floating plate drift.** Each unit MIM was the kit's cap_cmim, a 55 mOhm
  resistor in series with the core capacitor, with the resistor on PLATE's side.
  PLATE and the 256 inner nodes then form a floating cluster of 18 S links against
  femtofarads, which drifted numerically: at ss_cold PLATE ran away from SN at about
  25 V/s and dragged SN from 0.80 V to 2.12 V, and at tt the period was skewed by
  about 4%. KLU only slowed it. The schematic's unit MIM was first written as the
  kit's bare core capacitor element (``cmim_core``, w and l in plain micrometres),
  which does not drift. Since the timer decks simulate the extracted core, which
  brings cap_cmim back, they raise each series resistor to 1 kOhm instead (see
  Layout).
- **Floating stack nodes.** Middle nodes of stacked off devices, in the kit cells
  too, drifted outside the rails (seen from -0.68 to 1.86 V), because the PSP
  model ignores gmin. rshunt of 1e14 Ohm gives every node a DC path, and the
  timer decks return its current to SN, PLATE and the target cell. With it the
  whole timer runs at typical.
- **Charge error over a long decay.** The step control weighs SN's error against
  its whole charge, so with the default chgtol steps of R/100 let the period drift
  by up to 5%, and the decks took about a thousand steps a period. With chgtol at
  1e-17 a hundred steps a period give the same tt period as a thousand (863.28
  against 863.27 us), so the decks are back at about a hundred.
- **Control-language comparisons.** ``let a = b > c`` in an ngspice control block
  redirects output to a file named ``c``. Comparisons use ``gt``.
- **Step control blind to the design's charges.** The default abstol (1e-12 A) and
  chgtol (1e-14 C) are floors of the truncation-error control, and the switching
  nodes carry nanoamps and femtocoulombs below them. Steps at the maximum landed
  across whole edges, and the run stopped there. abstol 1e-15 and chgtol 1e-17
  bring the floors to the design's level.
- **KLU crawl.** With KLU, every decay after the first comparator trip needed 11 to
  42 Newton iterations a step and crawled at tens of nanoseconds. The default sparse
  solver takes two, with figures equal within 0.001%.
- **Stops at the testbench's ACK edge.** Every stop of a timer deck seen with the
  present settings came exactly 1 us after a falling PRE, where the testbench's
  PMIC answers on ACK and the logic's ACK flop sees the edge: the ss_cold timer,
  three mismatch samples at 25 C, and one of the faulted array at 70 C. ngspice's
  debug output showed the node voltages turning NaN there. The PSP model has no
  Newton limiting, so one runaway iterate ends a run, and whether it comes depends
  on the path: a 1 ns in place of a 0.1 ns edge, ACK answered 2 us late, 20 fF on
  ACK, or rshunt at 1e12 Ohm each carried a failing sample through, and the two of
  them taken into every run (the 1 ns edge, the 20 fF) moved the stop to other runs.
  A build of the kit's PSP103 source that prints every Newton iterate beyond 4 V
  (a diagnostic, never used in sign-off) found the cause in the testbench: its kit
  buffer on ACK was driven rail to rail inside one step by the ideal bridge, its
  first node iterated to -5 V and the ACK flop's nodes followed to a NaN. The bridge
  now reaches the buffer through 10 kOhm and 0.5 pF (5 ns), ACK keeps the buffer's
  own 0.3 ns edge, and the four stopped mismatch samples ran through with no iterate
  beyond 4 V.
- **Comparator trip inside one step.** At the cold corners the decay's step of R/200
  (0.2 to 1.1 ms) took the comparator's whole trip in one Newton solve: FIRE's
  iterate reached 1.7 V while the comparator's foot sat at -2.8 V, the one-shot's
  latch followed to -17 V and VDD to 43 V, then NaN. Hysteresis on FIRE did not
  help, since it acts only once FIRE moves. The timer and PLATE-path decks bound the
  step at R/2000, about 0.1 mV of SN, as the comparator's bench does.
- **RDY's snap inside one step.** At ss_cold the step had grown to 32 us when RDY
  snapped high after start-up, and RDY's iterate ran to 994 V. The timer decks put
  breakpoints every 2 us through the first 0.5 ms after the ramp.
- **Reset edge.** The testbench's kit buffer on RST_N, fed straight from its source,
  crossed in one step at ss_cold, and the reset flops' iterates ran to -5 V. It is
  fed through 10 kOhm and 0.5 pF like ACK's.
- **The PLATE aid's own relaxation.** PLATE starts some 13 mV below SN, and the
  1e12 Ohm aid relaxed that offset by 5 mV over the three ss_cold periods, which
  read as drift. The aid is 1e13 Ohm.
- **Run-length monitor loaded by rshunt.** The timer decks size their run from the
  current that a second cell draws at VPRE. rshunt's 80 fA on that node is four
  times the cell's leakage at ss_cold, so the run ended after one period. Its
  current is now returned like that of SN, PLATE and the target cell.
- **Runs longer than their figure.** Each precharge event costs about 5,000 time
  steps (the comparator's trip, the pulse and the logic), against a few hundred for
  a whole decay, and the start-up deck ran on for 2 ms after its figure. Every deck
  now stops its transient once its figure exists (``stop when`` on PRE's edges, then
  ``resume``).
- **Unit MIMs drift again on the extracted core.** Magic extracts each unit as the
  kit's cap_cmim, so its 55 mOhm series resistor comes back on PLATE's side. With the
  switch off for 20 ms at ss_cold and no rshunt, PLATE minus SN rose by 131 mV and SN
  rose by 1.3 mV where it should lose about 14 mV; vntol 1e-12, abstol 1e-18 and trap
  each left it near that. With rshunt, the 256 inner nodes pull PLATE to about 30 mV
  at the operating point. The project cannot substitute the element in signoff's
  runs, because its [spice] include lands after the kit's libraries and ngspice keeps
  the first cap_cmim it reads. Not fixed yet, so the timer decks still load the
  schematic core.

Layout
------

- **Heavy comparator nodes on the first routing.** Long gates drawn lying down and a
  track for every net put 19 fF on FIRST, 22 fF on MIRROR and 27 fF on FIRE, and at
  ff_hot FIRE did not rise before the end of the trip deck's ramp. The long gates now
  stand upright, the load sits above the pair, source rails go straight to the taps
  on Metal1, and the tracks are 0.2 um wide at a 1 um pitch. The extracted trip
  error at ff_hot is then -19.1 mV, inside 20 mV with little to spare.
- **A missing trip read as a trip.** The first core trip deck had no trip in its ramp
  at ff_hot and timed FIRE's rise during the precharge instead (+87 mV). The run now
  ends at the precharge, so a missing trip gives no value.
- **A node that shadows a parameter.** A node named ``vth`` stood for ``v(vth)``
  instead of ``{vth}`` in the control block and stopped the run with "TSTART is
  invalid". The pins are named ``vth_pin`` and ``vpre_pin``.
- **Miller coupling in the comparator's wiring.** With each short gate's contact on an
  arm past the drain, gate and drain stubs ran 0.55 um apart, and with FIRST's and
  SECOND's tracks side by side that put 4.6 fF from FIRST to SECOND and 3.3 fF from
  SECOND to FIRE; the extracted trip error at ff_hot reached -20.5 mV. The arm now
  sits past the source and the tracks are banded by where their terminals are
  (-14.6 mV).
- **Latch-up spacing in the tall nfet row.** Devices 10 to 24 um long reached more
  than 20 um from the substrate tie under the row (LU.b). Ties run up both ends.
- **Narrow switch tap.** The 0.5 um switch left its nwell tap without a contact (LU.a).
  The tap is at least 1 um tall.
- **PLATE drift on the extracted core.** The extraction writes each unit capacitor as
  the kit's cap_cmim, 55 mOhm in series with its core capacitor on PLATE's side, and
  round-off in that floating cluster moved PLATE against SN by -14.4 mV at tt over the
  timer run and by -93 mV in 20 ms at ss_cold. The timer decks raise each of the 256
  series resistors to 1 kOhm (a time constant of 2 ps), which left the tt period of
  the schematic unchanged (996.32 against 996.34 us) and held the drift to 0.03 mV on
  the extracted core. A capacitor from PLATE to SN (100 pF to 10 nF) held PLATE but
  moved the error into SN, and a deck's own ``cap_cmim`` subcircuit is ignored, since
  ngspice keeps the kit's first definition.
