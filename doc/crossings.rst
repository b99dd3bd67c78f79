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
``make crossings`` on commit 7e05f53 (2026-12-24), with the integrator, comparator, one-shot
and packet simulated from Magic's netlists of their layouts, fingers merged, and the bias
block from its schematic. None of these benches includes the overload clamp. The packet bench
runs at code 15 and at the code that trims each crossing's packet to 2 pC (12 with bcs, 3
with wcs), and gives the worse of the two. The last two rows are the plan's budgets for the
packet, printed by the same bench.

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
     - 138.8
     - 161.3
   * - oneshot_trearm (ns)
     - 15 to 30
     - 23.9
     - 19.8
     - 22.7
     - 25.6
   * - oneshot_spacing (ns)
     - at least 125
     - 138.7
     - 136.0
     - 161.5
     - 187.0
   * - comparator_delay (ns)
     - at most 25
     - 19.4
     - 17.0
     - 17.0
     - 18.3
   * - packet_width (%)
     - at most 0.1
     - 0.0013
     - 0.0078
     - 0.0080
     - 0.0068
   * - packet_sum_step (mV)
     - at most 100
     - 45.0
     - 62.5
     - 61.3
     - 60.4
   * - stability, worse of fired and at rest (deg)
     - at least 60
     - 72.5
     - 69.5
     - 78.3
     - 77.6
   * - test_current, mean +- 3 sigma of 30 samples (uA)
     - 3.9 to 4.1
     - 3.971 to 4.021
     - 3.968 to 4.011
     - 3.968 to 4.011
     - 3.971 to 4.013
   * - packet power at 7.5 uA (uW), plan
     - at most 5
     - 2.59
     - 2.86
     - 2.93
     - 4.73
   * - packet switches' charge into SUM (fC), plan
     - -2 to 2
     - -1.51
     - +0.82
     - +0.50
     - +1.19

The one-shot's pulse sets the tightest margins. Its ramp capacitor and its supply only cancel
where they move together, so Tp is shortest with small capacitors at low supply (114.8 ns at
ss_cold_bcs, 4.4 % above the limit) and longest with large capacitors at high supply (161.3
ns at ff_hot_wcs). The lowest OUT seen in the packet bench is 0.420 V (ff_hot_low_bcs, code
15), inside the band that the integrator is shown to hold in the README. The OTA's offset
adds a fixed 8.3 to 12.1 fC a packet on the top plates at the crossings, which the trim takes
out with the gain.

The first run of the crossings, on commit 22e9eca before the packet's second delay became a
latch and its SUM switch was resized, gave the packet 5.4 uW at ff_hot_wcs, a SUM excursion of up to 71.0 mV and a
stability margin of 65.7 deg at ff_hot_low_bcs. The one-shot's and the comparator's figures
moved by less than 0.5 ns between the two runs.
