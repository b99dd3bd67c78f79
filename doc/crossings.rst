Crossings
=========

The sign-off corners take process, supply, temperature and passives to the same side. The
specification's ranges also allow them to cross, so each block's shortest bench was run once
at four crossings with ``make crossings``, whose corners live in
``sweeps/orcip_sweeps.toml``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs (capacitors 10 % small)
   * - ff_hot_low_bcs
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08 V
     - 85 C
     - wcs (capacitors 10 % large)
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Every block kept working and met every row at every crossing. The figures below come from
that run (2026-12-24, on the tree of commit 22e9eca before the whole-core benches took the
merged netlists), with the integrator, comparator, one-shot and packet simulated from Magic's
netlists of their layouts, one device a finger, and the bias block from its schematic. None
of these benches includes the overload clamp. The packet bench runs at code 15 and at the code that trims each crossing's
packet to 2 pC (12 with bcs, 3 with wcs), and gives the worse of the two.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_bcs
     - ff_hot_low_bcs
     - ff_hot_low_wcs
     - ff_hot_wcs
   * - oneshot_tp (ns)
     - 110 to 170
     - 114.8
     - 116.2
     - 138.7
     - 161.3
   * - oneshot_trearm (ns)
     - 15 to 30
     - 24.0
     - 19.8
     - 22.8
     - 25.7
   * - oneshot_spacing (ns)
     - at least 125
     - 138.8
     - 136.0
     - 161.5
     - 187.0
   * - comparator_delay (ns)
     - at most 25
     - 19.7
     - 17.3
     - 17.3
     - 18.6
   * - packet_width (%)
     - at most 0.1
     - 0.0035
     - 0.0129
     - 0.0065
     - 0.0046
   * - packet_sum_step (mV)
     - at most 100
     - 51.5
     - 71.0
     - 69.1
     - 68.3
   * - stability, worse of fired and at rest (deg)
     - at least 60
     - 68.2
     - 65.7
     - 75.1
     - 74.3
   * - test_current, mean +- 3 sigma of 30 samples (uA)
     - 3.9 to 4.1
     - 3.972 to 4.028
     - 3.968 to 4.017
     - 3.968 to 4.017
     - 3.971 to 4.019

The one-shot's pulse sets the tightest margins. Its ramp capacitor and its supply only cancel
where they move together, so Tp is shortest with small capacitors at low supply (114.8 ns at
ss_cold_bcs, 4.4 % above the limit) and longest with large capacitors at high supply (161.3
ns at ff_hot_wcs). The lowest OUT seen in the packet bench is 0.412 V (ff_hot_low_bcs, code
15), inside the band that the integrator is shown to hold in the README. The packet's
dynamic power reaches 5.4 uW at ff_hot_wcs, over the plan's 5 uW, and is listed in
``signoff/pending``.
