Reach of a band across temperature
==================================

The drift run of the model bench misses the temperature_drift row at tt and at ss_hot and meets it at ff_cold. The lock point leaves the 0.45 to 1.25 V window when the band is searched hot and the oscillator then cools, because cooling raises the frequency of the kept band far more than the plan allowed.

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

The plan counted about 69 MHz of drift from the 1.75 times change of the tank's Q and left the tank capacitors' own drift for later. The fits show 79 to 131 MHz, and the most at the slow corner. Three changes can close the gap, and none of them is in the model: more reach below vmid at -40 C (the varactor sections or their bias), a smaller band step, or the 512-cycle final counts of band search (``long_final`` in SEARCH_CFG, which the bring-up code leaves at 0), which take 7.8 MHz off the needed reach. The last alone does not cover ss_hot.
