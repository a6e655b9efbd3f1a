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
     - PRE is sharpened by a tapered chain of starved inverters ending in an
       unstarved driver. A regenerative latch, as first planned, stopped ngspice at
       its flip (``doc/failures.rst``), so the edge comes from gain alone.
     - Rows ``pre_rise`` and ``pre_fall`` (bench ``oneshot``, PRE loaded by the
       logic's netlist, at every corner, against the 2.5 ns range of the kit's
       Liberty tables). The SDC of the logic's flow is not built yet (``flow``).
   * - 5
     - A ballast sized for a nominal 0.50 leaves 10 to 20% of real timers below
       0.35 at typical.
     - medium
     - Not fixed yet. The ballast is 58 um square, which gives a nominal ratio of
       0.503 at tt. Growing it for a nominal ratio near 0.59 waits for the dead
       time at ff_hot to be cut, because ff_hot already sits at 0.715.
     - Row ``ratio_mismatch_typ`` (bench ``timer``, 20 mismatch samples at tt and
       25 C, every sample inside 0.35 to 0.65), pending.
   * - 6
     - The ratio rows use the longest period, so a second pulse in every period
       passes them while MISS is set each cycle.
     - medium
     - The timer bench answers REQ as the PMIC would.
     - Rows ``ratio_min`` and ``no_miss`` (bench ``timer``, every corner).
