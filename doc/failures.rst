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
  kit flip-flops' latches undecided and stopped the run. Every deck now puts
  breakpoints every tramp/200 through the supply ramp.
- **Slow edges into kit cells.** A 1 MOhm and 1 pF delay in front of a kit buffer,
  used for the testbench's PMIC answer, stopped the run at the buffer's slow
  crossing. The PMIC's delay is now a logic delay, so the buffer sees a sharp edge.
- **Floating plate drift.** Each unit MIM was the kit's cap_cmim, a 55 mOhm
  resistor in series with the core capacitor, with the resistor on PLATE's side.
  PLATE and the 256 inner nodes then form a floating cluster of 18 S links against
  femtofarads, which drifted numerically: at ss_cold PLATE ran away from SN at about
  25 V/s and dragged SN from 0.80 V to 2.12 V, and at tt the period was skewed by
  about 4%. KLU only slowed it. The unit MIM is now the kit's bare core capacitor
  element (``cmim_core``, w and l in plain micrometres), which does not drift.
- **Floating stack nodes.** Middle nodes of stacked off devices, in the kit cells
  too, drifted outside the rails (seen from -0.68 to 1.86 V), because the PSP
  model ignores gmin. rshunt of 1e14 Ohm gives every node a DC path, and the
  timer decks return its current to SN, PLATE and the target cell. With it the
  whole timer runs at typical.
- **Charge error over a long decay.** The step control weighs SN's error against
  its whole charge, so steps of R/100 let the period drift by up to 5%. The timer
  decks take about a thousand steps a period.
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
  Not fixed yet; the rows affected stand in ``signoff/pending``.
- **Run-length monitor loaded by rshunt.** The timer decks size their run from the
  current that a second cell draws at VPRE. rshunt's 80 fA on that node is four
  times the cell's leakage at ss_cold, so the run ended after one period. Its
  current is now returned like that of SN, PLATE and the target cell.
- **Runs longer than their figure.** Each precharge event costs about 5,000 time
  steps (the comparator's trip, the pulse and the logic), against a few hundred for
  a whole decay, and the start-up deck ran on for 2 ms after its figure. Every deck
  now stops its transient once its figure exists (``stop when`` on PRE's edges, then
  ``resume``).
