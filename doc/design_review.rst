Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and
reviewed again later. Each finding that held is kept here with the fix we made
and the run that covers it. Rows and benches are those of ``signoff/patleak.toml``;
a key such as ``patleak:spec:ratio`` is a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - VTH above VPRE, a lost VPRE or a VPRE dip keeps FIRE high. A one-shot that
       re-arms only when FIRE falls gives one pulse and refresh stops for good.
     - high
     - The one-shot repeats its pulse after a hold-off while FIRE stays high (a
       gated oscillator of two timing capacitors), and every deck starts from a
       supply ramp.
     - Rows ``storm_vth`` and ``storm_vpre`` (benches ``storm_vth`` and
       ``storm_vpre``), at every corner.
   * - 2
     - With VPRE up before VDD, SN already sits at VPRE, FIRE stays low and the
       first pulse comes a whole period late (about 111 ms at ss_cold).
     - high
     - RDY from the bias starts the first pulse whatever FIRE is.
     - Row ``startup`` (bench ``startup``, SN from 0 V and from VPRE, both ramps,
       every corner).
   * - 3
     - An unclamped first stage adds 2.7 to 8.5 us of ramp-limited delay to the
       9 us period at ff_hot.
     - high
     - The first stage's swing is clamped near the second stage's trip point and
       its output node is kept small.
     - Row ``trip_error`` (bench ``comp``, at the corner's own decay slope) and the
       ratio rows at ff_hot and fs_hot. The core's extracted trip-error row waits
       for the drawn core (``core``).
   * - 4
     - A PMIC one period late makes a plain toggle withdraw the open request, so
       refreshes are 3T apart.
     - medium
     - REQ toggles only when ACK equals REQ; otherwise REQ holds and MISS is set.
     - ``rtl/patleak_ctrl.sv``; the self-checking logic bench with a late ACK and
       ACK around PRE's edge is not built yet (``logic``).
   * - 5
     - The array's mean leakage under mismatch is 1.36 times a nominal unit's at
       25 C, which pulls real timers towards the lower ratio limit.
     - medium
     - The term is budgeted and the mismatch mean is printed beside sigma.
     - Row ``mismatch`` (``ratio_mean`` is printed by the same runs) and row
       ``ratio_mismatch_typ``.
   * - 6
     - Long sg13_lv nfets have a threshold near 0.2 V, so a W/L of 1 mirror sits in
       triode at nanoamps and copies twice its reference.
     - medium
     - NMOS mirror and core devices at W/L of at most 0.05, input pair at W/L of at
       most 0.2 with at least 8 um2, PMOS load at W/L of at least 2.
     - Row ``bias_mirror`` (bench ``bias_op``) at every corner. The bench also
       prints the diode VGS and the headroom; no row holds them yet.
   * - 7
     - PLATE has no DC path, so the operating point is singular or falls back to a
       transient one.
     - medium
     - Every bench puts 1e12 Ohm from PLATE to SN as a stated simulation aid.
     - Every timer deck. The run with 1e11 and 1e13 Ohm at ss_cold is not built yet
       (``plate_path``).
   * - 8
     - Edges slewed by nanoamps draw crowbar current in unstarved gates, up to
       3 uA at ff_hot.
     - medium
     - Every stage with an IB-slewed input is starved. The one-shot's PRE driver is
       the only unstarved stage, behind a chain of progressively less starved
       inverters.
     - Rows ``current`` and ``current_hot`` (bench ``timer``).
   * - 9
     - A unit MIM of 1.14 um square is below the 1.30 um2 of rule MIM.f.
     - medium
     - The unit MIM is 1.15 um square.
     - ``spice/patleak_unit.spice``; the DRC of the drawn core is not built yet
       (``core``).
   * - 10
     - The kit's PSP model ignores gmin and carries a fixed 1 fS, so a gmin check
       tests nothing.
     - low
     - The model's 1 fS is stated, and the sensitivity check aims at the PLATE path.
     - ``signoff/patleak.toml`` [spice] comment; ``plate_path`` as in finding 7.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The ratio and mismatch limits need extracted transistors, and a drawn SN with
       35% more capacitance than estimated would miss the ratio while every
       schematic row passes.
     - high
     - Once the core is drawn, the timer decks load the core netlist extracted in
       the same run, with 256 separate unit transistors, and fail if it is missing.
     - Not built yet: ``core``, and the ratio and mismatch rows stay pending on the
       schematic until then.
   * - 2
     - REQ and MISS sampled the asynchronous ACK in separate flops, so a request
       could be lost without a flag.
     - high
     - ACK is sampled by one flop at PRE's rising edge, and REQ and MISS are
       updated from it at PRE's falling edge.
     - ``rtl/patleak_ctrl.sv``; the logic bench case with ACK changing at PRE's
       edge is not built yet (``logic``).
   * - 3
     - Clearing MISS with RST_N also clears an open request.
     - medium
     - The PMIC refreshes the whole memory once, unasked, after every release of
       RST_N (README, pin table).
     - The logic bench case with a reset while a request is open is not built yet
       (``logic``).
   * - 4
     - A starved, slow PRE edge clocks two flops at different times and can set
       MISS on a normal request.
     - medium
     - A latch on FIRE starts the pulse, and PRE leaves through unstarved buffers.
       The latch's loop is a stack of long devices that collapses over tens of
       nanoseconds: a loop of short devices, as first tried, stopped ngspice at its
       flip (``doc/failures.rst``).
     - Rows ``pre_rise`` and ``pre_fall`` (bench ``oneshot``, PRE loaded by the
       logic's netlist, at every corner, against the 2.5 ns range of the kit's
       Liberty tables). The SDC of the logic's flow is not built yet (``flow``).
   * - 5
     - A ballast sized for a nominal 0.50 leaves 10 to 20% of real timers below
       0.35 at typical.
     - medium
     - Once the dead time was cut (finding 12 below), the ballast grew from 58 to
       63 um square, for a nominal ratio of 0.581 at tt.
     - Row ``ratio_mismatch_typ`` (bench ``timer``, 20 mismatch samples at tt and
       25 C, every sample inside 0.35 to 0.65) and ``ratio_mismatch_mean``.
   * - 6
     - The ratio rows use the longest period, so a second pulse in every period
       passes them while MISS is set each cycle.
     - medium
     - The timer bench answers REQ as the PMIC would.
     - Rows ``ratio_min`` and ``no_miss`` (bench ``timer``, every corner).

Review of the first cut
-----------------------

The landed first cut was reviewed by simulating its own netlists, and the revised
plan by a reviewer with no part in it (R1 to R4).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The target cell's bit line stayed at VPRE for 2 us after the word line fell
       and R was timed from the word line, so at ff_hot R read 2 us long and the
       true ratio was 0.81.
     - high
     - The bit line falls 0.2 us after the word line, and the extractor times R
       from the later of the two falls.
     - ``tests/test_period.py`` (bit line falling after and before the word line);
       rows ``ratio`` and ``ratio_stretch`` at ff_hot.
   * - 12
     - The corner spread of the ratio was dead time: at ff_hot the comparator fired
       0.95 us past VTH, PRE rose 0.79 us after FIRE and the pulse lasted 3.42 us.
     - high
     - A first stage of gain 11 to 14 with a leakage-tracking trip advance, a
       latch that starts the pulse, a 0.9 us pulse at ff_hot, and SN settled to
       0.1 mV of VPRE by a 0.5 um switch with PRE_B edges under 1 ns.
     - Rows ``comp_delay``, ``fire_to_pre``, ``pulse_width``,
       ``precharge_settled``, ``pre_b_rise``, ``pre_b_fall`` and ``comp_gain``.
   * - 13
     - "Timestep too small" is a NaN of the kit's PSP model, which has no Newton
       limiting; default abstol and chgtol left the design's currents outside the
       step control, and aid capacitors only moved the stops.
     - high
     - abstol 1e-15, chgtol 1e-17, the sparse solver, every aid capacitor removed,
       rshunt returned on SN, PLATE and the cells' nodes. Later, from a build of the
       PSP source that prints runaway iterates: the testbench's ACK and RST_N buffers
       fed through 10 kOhm and 0.5 pF, breakpoints every 2 us through start-up, and a
       decay step of R/2000 at the cold corners (``doc/failures.rst``).
     - Every row's runs. Runs that still stop stand in ``signoff/pending``: as
       regressions where the same deck ran through in an earlier state, with
       'tool:' only where it never did.
   * - 14
     - The ff_hot current of 770 nA was half a start-up artefact of the RDY stage,
       and the one-shot took 219 nA and 2.66 pC a pulse.
     - medium
     - RDY's stages switch single devices against unit sinks; the one-shot takes
       0.19 pC a pulse and 4.6 nA static at ff_hot.
     - Rows ``bias_startup_charge``, ``pulse_charge``, ``oneshot_static``,
       ``bias_current_hot``, ``comp_current_hot``; ``current_hot`` (stretch).
   * - 15
     - RDY rose near 0.3 V on slow ramps and never fell in a brown-out.
     - medium
     - A level detector with hysteresis, a replica of the comparator's first
       stage with its gates on VTH and an nfet level shift as its load, so its
       threshold sits 0.18 to 0.21 V above VTH at every corner, and a timer that
       needs the bias's current.
     - Rows ``rdy_rise``, ``rdy_fall``, ``rdy_hysteresis``, ``rdy_rise_vth_high``,
       ``rdy_rise_mismatch``, ``rdy_fall_mismatch`` (and their 70 C rows),
       ``rdy_after_ramp`` (10 us, 1 ms and 10 ms ramps), ``rdy_after_settle``,
       ``brownout_fall``, ``brownout_low``, ``brownout_return``, ``startup_slow``;
       the whole timer's brown-out (``dip_rdy``, ``dip_miss_clear``,
       ``dip_miss``, ``dip_pulse``, bench ``brownout``) and supply held inside
       RDY's hysteresis (``hold_tt``, ``hold_fs_hot``, bench ``hold``).
   * - 16
     - The mismatch mean is 1.36 times a nominal unit's leakage at 25 C, so a
       nominal 0.52 becomes a mean of 0.386; the review table stated a ballast
       that the netlist did not have.
     - medium
     - Ballast 63 um square (nominal 0.581 at tt); second review, finding 5.
     - Rows ``ratio_mismatch_typ`` and ``ratio_mismatch_mean``.
   * - 17
     - rshunt on the unit MIMs' inner nodes put about 3.9e11 Ohm from PLATE to
       ground, 13 to 46% of the replica's current at ss_cold.
     - medium
     - The decks return rshunt's current on PLATE and on the 256 inner nodes of
       the extracted core's unit capacitors, which sit at PLATE's voltage.
     - Rows ``plate_drift`` (extracted core) and ``plate_path``.
   * - 18
     - The comparator's first-stage gain of about 4 left the trip waiting for the
       starved second stage (-11.3 mV at ff_hot).
     - medium
     - A clamp of eight unit devices against a second stage of three, a fixed 24
       to 1, for a gain of 11 to 14.
     - Rows ``comp_gain`` and ``trip_error``; ``trip_error`` on the extracted core
       in ``signoff/core.toml``.
   * - 19
     - The one-shot bench gave pulses_per_fire of -1 at ss_cold.
     - medium
     - The bias nodes' 0.3 pF and mirror gates delayed the width source past RDY;
       the one-shot is starved by NMOS mirrors alone, with no bias capacitors.
     - Row ``one_pulse``.
   * - 20
     - 256 cap_cmim on the floating PLATE drifted numerically and stopped the
       ss_cold timer.
     - high
     - The timer decks raise each unit capacitor's 55 mOhm series resistor to
       1 kOhm (2 ps), and every timer run prints the drift of PLATE against SN.
     - Row ``plate_drift`` on the extracted core; ``doc/failures.rst``
       (Layout).
   * - R1
     - After a brown-out the pulse that RDY starts can set MISS falsely, or a long
       outage can pass unflagged.
     - medium
     - RDY goes to the logic, and its fall sets MISS through a flop of its own.
       The pulse that RDY starts is an ordinary one.
     - ``rtl/patleak_ctrl.sv``; rows ``dip_miss`` and ``dip_pulse`` (bench
       ``brownout``). The logic bench is not built yet (``logic``).
   * - R2
     - A falling threshold of 0.85 V leaves RDY high where the comparator no
       longer works.
     - medium
     - The comparator trips within its error down to 0.82 V at every corner, and
       RDY's falling threshold is at least 0.82 V.
     - Rows ``comp_low_supply`` and ``rdy_fall``.
   * - R3
     - A 'tool:' row with a figure from a rebuilt model could hide a regression.
     - medium
     - A 'tool:' row stays unmet; a run that completed once and stops later is a
       regression of the change that made it stop.
     - The reasons in ``signoff/pending``.
   * - R4
     - The ff_hot current budget did not close.
     - low
     - 0.19 pC a pulse and 4.6 nA static in the one-shot at ff_hot.
     - ``current_hot`` (stretch).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - README omitted the target cell's bias, the start-up deck's reference ramp and
       the reset that a loss of VDD needs.
     - medium
     - README states all three.
     - Decks ``timer_fixture`` and ``startup``; no deck removes VDD.
