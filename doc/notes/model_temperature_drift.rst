Drift run of the model
======================

Before the changes below, the drift run of the model bench missed the temperature_drift row at tt and at ss_hot and met it at ff_cold. The lock point leaves the 0.45 to 1.25 V window when the band is searched hot and the oscillator then cools, because cooling raises the frequency of the kept band far more than the plan allowed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept band
     - f at vmid, -40 C (MHz)
     - f at vmid, 125 C (MHz)
     - Drift (MHz)
     - Reach below vmid at -40 C (MHz)
     - Needed (MHz)
     - drift_margin_mv
   * - tt
     - 3
     - 4018.0
     - 3916.9
     - 101
     - 151
     - 158
     - -20
   * - ss_hot
     - 5
     - 4105.0
     - 3973.6
     - 131
     - 140
     - 189
     - -134
   * - ff_cold
     - 3
     - 3974.3
     - 3895.1
     - 79
     - 141
     - 123
     - 54

The needed reach is the drift plus half the band step (82.8, 84.9 and 57.2 MHz at tt, ss_hot and ff_cold) plus one count of band search (15.6 MHz). The figures come from the model bench (``signoff sim signoff/bloquad.toml model --corner CORNER``, schematic, oscillator-only decks with the tank loads), where the band's frequency at vmid and at the window's ends was simulated at -40 and 125 C with the corner's process and supply.

The plan counted about 69 MHz of drift from the 1.75 times change of the tank's Q and left the tank capacitors' own drift for later. The fits show 79 to 131 MHz, and the most at the slow corner.

Three changes were tried, one at a time, and the second closed the row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - drift_margin_mv
     - Outcome
   * - 512-cycle final counts of band search (``long_final`` set by the bring-up code, and one count of 7.8 MHz in the drift run)
     - model bench at tt and ss_hot
     - -6.4 at tt, -109.2 at ss_hot
     - kept, lock_us rises from 13.18 to 17.02 us at tt
   * - varactor gate biases that fall by 1.7 mV/K, from a low-vt pfet diode at the foot of the tap string
     - model bench at tt, ss_hot and ff_cold
     - 259.0 at tt, 129.3 at ss_hot, 257.1 at ff_cold
     - kept, see "Varactor gate biases that fall with temperature"
   * - a tail current that holds the tank amplitude over temperature
     - hand-scaled oscillator decks at ss_hot and tt
     - not run
     - the drift grows by 7 to 31 MHz, so it was not built, see "Tail current over temperature"

The figures of the second attempt include the trim of the tap levels and come from the model bench of the whole CI run on commit b351e0d (schematic), with the first attempt in place. The first attempt's figures come from ``signoff sim signoff/bloquad.toml model --corner CORNER`` before the second was made.
