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
sweeps/crossed.toml comp bias_op oneshot oneshot_slow bias_level --samples 0`` at the
eight crossings, with the blocks of this state (the bias with its level shift, the
comparator without wire loads, since it is drawn). The comparator bench picks its
stand-in bias current and decay slope from the temperature and the supply, so at
ff_hot_low it applies fs_hot's slope and current to the fast transistors.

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
     - 9.7
     - 2.2
     - 1.4
     - 1.7 / 1.7
     - 1.0 / 1.0
   * - recovery, us (comp)
     - 1.94
     - 0.93
     - 2.87
     - 0.74
     - 1.71 / 1.71
     - 0.99 / 0.99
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
   * - RDY rises / falls at VDD, V (bias_level)
     - 0.901 / 0.866
     - 0.877 / 0.838
     - 0.909 / 0.874
     - 0.867 / 0.828
     - 0.885 / 0.850, 0.878 / 0.843
     - 0.915 / 0.874, 0.906 / 0.866
   * - RDY rises at VDD with VTH at 0.85 V, V (bias_level)
     - 1.050
     - 1.030
     - 1.058
     - 1.019
     - 1.037 / 1.030
     - 1.062 / 1.053
   * - pulses for each FIRE, fast / 70 us FIRE edge (oneshot, oneshot_slow)
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - pulse, us (oneshot)
     - 3.54
     - 1.15
     - 4.37
     - 0.97
     - 2.30 / 2.57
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
     - -0.02 / -0.05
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

Every block works at every crossing, and every row that holds at a locked corner
holds at the crossings that share its transistors, with one exception: the pulse lasts
1.15 us at ff_hot_low, beyond the 1 us that row ``pulse_width`` holds at ff_hot. At
1.08 V the fast corner's period is longer than at 1.32 V, so the pulse's share of it
stays about the same, but the dead time is a figure of its own. The case is kept as
row ``pulse_width_low_supply`` (ff_hot transistors at 1.08 V) and stands in
``signoff/pending``, not mended. The crossings are not part of CI's configurations
otherwise. The closest margins are RDY's fall at ff_hot_rc_worst (0.828 V against
0.82 V) and its rise with VTH at 0.85 V at fs_hot_rc_best (1.062 V against 1.08 V).

The whole timer was not run at the crossings; ``make crossed`` runs it beside the
block benches.
