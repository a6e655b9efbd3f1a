Crossed corners
===============

The locked corners pair slow transistors with a cold, low supply and fast ones
with a hot, high supply. We also ran each block's shortest bench once at the
crossings that the operating range allows, outside CI, with ``make crossed``
(configuration ``sweeps/crossed.toml``). The crossings are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_cold_rc_best
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_rc_worst
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - sf_cold_rc_best, sf_cold_rc_worst
     - sf
     - 1.32 V
     - 0 C
     - bcs, wcs
   * - fs_hot_rc_best, fs_hot_rc_worst
     - fs
     - 1.08 V
     - 70 C
     - bcs, wcs

The skewed corners have no single opposite, so they got both extremes of the
passives.

Block benches
-------------

Every figure below is from the schematic, printed by ``signoff sim
sweeps/crossed.toml comp bias_op oneshot`` at the eight crossings. The comparator
bench picks its stand-in bias current and decay slope from the temperature and the
supply, so at ff_hot_low it applies fs_hot's slope and current to the fast
transistors.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ss_cold_high
     - ff_hot_low
     - ss_cold_rc_best
     - ff_hot_rc_worst
     - sf_cold_rc_best / worst
     - fs_hot_rc_best / worst
   * - trip error, mV (comp)
     - 2.2
     - 9.3
     - 2.2
     - 0.5
     - 1.7 / 1.7
     - 0.4 / 0.4
   * - recovery, us (comp)
     - 2.19
     - 1.05
     - 3.27
     - 0.83
     - 1.93 / 1.93
     - 1.12 / 1.12
   * - supply current without bias, nA (comp)
     - 8.2
     - 19.5
     - 5.8
     - 24.2
     - 8.2 / 8.2
     - 14.0 / 14.0
   * - mirror error, % (bias_op)
     - 0.36
     - 0.58
     - 0.33
     - 0.63
     - 0.51 / 0.44
     - 0.44 / 0.40
   * - pulses for each FIRE (oneshot)
     - 1
     - 1
     - 1
     - 1
     - 1 / 1
     - 1 / 1
   * - pulse, us (oneshot)
     - 3.54
     - 1.15
     - 4.37
     - 0.97
     - 2.31 / 2.57
     - 1.72 / 1.90
   * - hold-off, us (oneshot)
     - 16.8
     - 6.0
     - 18.9
     - 5.5
     - 12.5 / 13.7
     - 8.6 / 9.5
   * - SN against VPRE at the pulse's end, mV (oneshot)
     - -0.06
     - -0.03
     - -0.05
     - 0.02
     - -0.03 / -0.06
     - -0.05 / -0.06
   * - charge a pulse, pC (oneshot)
     - 0.20
     - 0.16
     - 0.15
     - 0.20
     - 0.19 / 0.20
     - 0.15 / 0.16
   * - PRE rise / fall, ns (oneshot)
     - 0.72 / 0.42
     - 0.71 / 0.46
     - 1.12 / 0.65
     - 0.53 / 0.35
     - 0.55 / 0.38
     - 1.01 / 0.52

Every block works at every crossing. One figure leaves a project row's limit: the
pulse lasts 1.15 us at ff_hot_low, beyond the 1 us that row ``pulse_width`` holds at
ff_hot. At 1.08 V the fast corner's period is longer than at 1.32 V, so the pulse's
share of it stays about the same. It is recorded here only: the crossings are not
part of CI's configurations, so no check fails under it there. The slowest recovery, 3.27 us at ss_cold_rc_best, equals the locked
ss_cold corner's and sits inside the 3.5 us of row ``comp_recovery`` and far inside
that crossing's 18.9 us hold-off.

The whole timer was not run at the crossings in this round; ``make crossed`` runs it
beside the block benches.

The bias's RDY thresholds were also taken at ss_cold with 1.32 V and ff_hot with
1.08 V during its design (RDY 0.12 and -0.03 ms after a 1 ms ramp's end, mirror
error 0.36 and 0.58%); ``bias_level`` sweeps the supply itself, so the crossings
only change its transistors and temperature.
