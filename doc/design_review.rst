Design review of the plan
=========================

The plan was reviewed once before any circuit was designed, by reading and arithmetic against
the specification and the kit's model files. No circuit was simulated in the review. Every
finding below changed the plan, and no limit of the specification was eased. The last column
names the bench or run that covers the finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A bias source with only 10 MOhm beside it loses or adds 30 to 110 nA of the 1 uA,
       because the IBIAS pin sits 0.3 to 0.75 V from its rail. The test current then lands
       at 3.70 to 4.45 uA before mismatch, and no mirror ratio fixes it at every corner.
     - The benches draw 1 uA with 1 GOhm beside the source; the datasheet states the source
       resistance needed.
     - ``testcurrent`` bench (prints ``vpin_v``), row test_current at three corners with 30
       samples.
   * - R2
     - serious
     - Test-current units of 20 um2 give 2.0 to 2.3 % at 3 sigma with every kit mismatch
       term, over the 1.8 % share of the 2.5 % row, and use all of the 0.45 V compliance.
     - PMOS mirror, units of 42 um2 at W = 3 um, four reference units against four output
       units of four such fingers, repeated instances, a wide-swing cascode.
     - Row test_current; ``make sweep-itest`` sweeps SUM from 0.40 to 0.70 V at the slow
       corner.
   * - R3
     - serious
     - With the packet stepping OUT down, a class-A NMOS sink of about 42 uA slews 2 pC
       through Cf for 42 to 57 ns, so the packet does not settle inside the shortest pulse
       and the count depends on pulse width and temperature.
     - Polarity reversed: the sensor sources current into IIN, OUT ramps down, and each
       packet steps OUT up through the PMOS output stage.
     - ``packet`` bench: charge a packet at Tp and at 0.8 Tp (``q_width_pct``).
   * - R4
     - serious
     - Bottom plates switched with a sub-ns edge kick SUM by 0.4 to 0.66 V and OUT above
       VDD at 1.08 V; the sensor's 1 MOhm then loses about 0.5 % of each packet.
     - Bottom-plate edge of 15 to 30 ns, top plates on SUM before the bottom plates move and
       back on VRST before they return.
     - ``packet`` bench: ``sum_step_mv``, ``out_peak_v`` and ``q_sensor_fc``.
   * - R5
     - serious
     - One VCM node behind 1 kOhm served the OTA input, the sensor return and the top-plate
       reset. Each reset dipped it by up to 0.69 V, and the sensor's 2 pF into it cost 11 to
       12 degrees of phase margin.
     - VRST is a pin of its own (100 Ohm); VCM is a buffered reference behind 100 Ohm that
       carries only the OTA input and the sensor return.
     - Row stability with the sensor and VCM's 100 Ohm in the loop; ``convert`` prints
       ``vcm_excursion_mv``.
   * - R6
     - minor
     - 0.63 x 25 MHz is 15.75 MHz, below the 16 MHz crossover that the settling budget uses.
     - OTA gain-bandwidth of 27 MHz or more.
     - ``stability`` bench prints ``crossover_mhz``.
   * - R7
     - minor
     - Cf is the only feedback, so an AC analysis starts from a railed output and a DC
       test-current bench drags SUM away from VCM.
     - The stability and test-current benches hold OUT in its band with a bench-only DC path
       across Cf, far above Cf's impedance at crossover.
     - ``stability`` and ``testcurrent`` print OUT's operating point (``out_op_v``).
   * - R8
     - minor
     - Retriggering every 115 ns gives 2226 pulses in a 256 us test window, so an 11-bit
       count wraps to a valid code of 178.
     - 12-bit Gray count, pulses at least 125 ns apart.
     - A logic bench case (test mode at the fastest retrigger rate gives 1023); not built
       yet, listed in signoff/pending.
   * - R9
     - minor
     - The model's membrane equation had the wrong sign and its packet missed the charge
       lost through 1 MOhm, 0.6 to 1.3 % off against the 1 % agreement row.
     - Model written on OUT with the signs of the circuit; Q_eff per code from integrator,
       packet and sensor pulsed at the rate of 7.5 uA.
     - Row model_agreement and a model test with a known current; not built yet, listed in
       signoff/pending.
   * - R10
     - minor
     - VREF at 1.0 V from t = 0 while VDD ramps forward-biases the n-well junction of the
       VREF switch.
     - Every reference ramps with VDD in the start-up deck; the datasheet gives the power-on
       order.
     - ``startup`` bench prints ``vref_peak_ua``.
   * - R11
     - minor
     - The 4-bit trim leaves 1.5 % of gain at the bcs corner once 4 % of systematic error is
       allowed, not 1 %.
     - Gain budget re-added: 0.9 + 0.3 + 0.1 = 1.3 LSB against 1.5.
     - Row gain_error at every corner and temperature; ``gain`` prints ``trim_code`` and
       ``trim_residual_pct``.
   * - R12
     - minor
     - CI fits its time only if the planted faults rerun short rows; one on the gain row adds
       54 CPU-minutes.
     - Faults aim at test_current, the one-shot's figure in the model, one block's LVS and
       the logic bench.
     - ``.ci/run`` prints the time of each stage.

Review of the first cut
=======================

The landed first cut was reviewed once by a reviewer who had no part in it. The reviewer read
the specification, the plan and the netlists, benches, counter and sign-off configuration,
ran the one-shot, packet, stability and test-current benches at three crossings, and ran an
Icarus bench of its own around the counter. The whole-core benches were not run in that
review. R17 comes from a clean-clone run of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - With fire at 2 MHz, the last normal window before test mode came out as a valid code
       32 with test_en already high, and the last test window as code 512 with test_en
       already low, because valid and test_en were registered on the same window-end edge.
     - The counter keeps the window's mode in its own register, and test_en follows it one
       clock later, after the valid of the last window of the old mode.
     - ``tests/rtl/counter_modes_tb.sv`` (run by ``make test``): fire at 2 and 3 MHz, test
       mode entered and left in mid-window and at a window end, every valid code checked
       against its mode. The first cut's counter fails it with 8 misses.
   * - R14
     - serious
     - The packet bench ran only at mid code, but the fast corner trims to code 13 and a bcs
       die to 15, whose larger fall current moves SUM more: 101.9 mV at ff, 1.08 V, 85 C,
       code 15, over the 100 mV budget, and OUT down to 0.387 V.
     - The packet bench runs at code 15 and at the code that trims its packet to 2 pC; the
       base group's fall current is lower.
     - Rows packet_width and packet_sum_step take the worst of both codes at every corner.
   * - R15
     - minor
     - One-shot Tp of 114.2 ns (ss, bcs passives) and 166.9 ns (ff, wcs passives) at two
       crossings against 110 to 170 ns; the extracted ramp wiring adds about 2 %.
     - The ramp capacitor is sized once the one-shot's wiring is extracted.
     - ``make crossings`` on the extracted one-shot, and the one-shot's own configuration.
   * - R16
     - serious
     - A zero or reversed net current (the OTA's offset over the sensor's 1 MOhm) rails OUT
       high, where nothing fires, and the first code after a step up to 0.5 uA reads about
       2 LSB low.
     - A keep-alive current of about 20 nA into SUM from the bias block, so that the net
       current at zero input stays positive and OUT stays in its band (reviewed below).
     - ``make step``: zero input with a 3 sigma offset current out of SUM, OUT at the top of
       its band, then 0.5 uA from a window start; results in README.
   * - R17
     - minor
     - A clean-clone CI of the first cut took 89 CPU-minutes on 8 cores; the drawn blocks,
       the extracted core, the model, the logic and the flow would more than double it, and
       CI may run on 2 cores within 120 minutes.
     - 150 CPU-minutes for the whole run, printed by ``.ci/run``; records as short as their
       accuracy allows.
     - ``.ci/run`` prints the wall and CPU time of each stage and the total.

Review of the keep-alive
========================

The keep-alive into SUM (R16) changed the plan, so it was reviewed the same way as the plan:
one reviewer with no part in the design read only the specification and the changed plan,
with the kit's model files for numbers, and worked the cases by arithmetic. It found the
circuit sound at the worst corners (headroom at ss, 1.08 V, 0 C, the spread against the
offset and gain rows, test mode, start-up, noise and leakage) and four faults in the plan's
verification and text.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - serious
     - No bench of the verification map runs the step from rest, so a keep-alive lost to a
       wrong gate or a later resize leaves every row green while the first code after a
       step reads 2 LSB low again.
     - The keep-alive's current is a row of its own at every corner, at least twice the
       3 sigma offset current; the step itself stays a recorded sweep, because its 33 us of
       whole core at three corners would take about 25 CPU-minutes of CI.
     - Row keepalive (``itest_sweep`` prints ``keepalive_na``); ``make step``.
   * - K2
     - minor
     - The model takes its offset current from the membrane with no packets and no bias
       block, so it would miss the keep-alive: 0.26 to 0.30 % of the 1 % agreement row at
       7.5 uA, and 2 to 3 counts of the test-mode code.
     - The model's parameters include the keep-alive current from the bias bench at the
       same corner, and the model bounds OUT at the integrator's swing.
     - Row model_agreement; not built yet, listed in signoff/pending.
   * - K3
     - minor
     - A bench DC path of 10 MOhm across Cf carries the keep-alive too: OUT sat at 0.28 to
       0.35 V in the stability bench, below OUT's band.
     - The stability bench's hold resistor is 1 MOhm, so OUT sits about 20 mV below SUM.
     - ``stability`` prints ``out_op_v`` (0.52 to 0.53 V).
   * - K4
     - minor
     - The plan's text still gives the bias ports without IKEEP, an offset budget of
       0.12 LSB and a test-mode code of 512.
     - The README gives the bias ports and the offset share of the keep-alive (0.16 to
       0.18 LSB); the test-mode code is 512 plus 2.5 to 2.9.
     - README.

Review of the overload clamp
============================

The overload clamp was reviewed by a second reviewer on the same terms, with the
specification and the plan with the clamp added. The clamp as first proposed took the
comparator's demand when FIRE fell through a filter of two slow inverters. The reviewer
modelled the loop in a time-stepped script of its own and found it sound at tt and idle
at every input from 0 to 8 uA, with negligible leakage and capacitance on SUM, but showed
two serious faults at the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 25 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - At ss, 1.08 V, 0 C the filter's delay grows to about 15 ns while Trearm can be 15 ns,
       so the switch is closed for about 4.5 ns a cycle, too short to dump 1 pC through
       2.2 kOhm; the first window after 16 uA reads 33 to 34, and 34 to 37 if the filter
       outlasts the rearm gap.
     - No filter: a latch holds the comparator's output as FIRE falls (transparent while
       FIRE is high), and the switch closes while that latch is set and FIRE is low, which
       is exactly the rearm gap at every corner. The switch is 20 um wide, about 2 kOhm at
       ss, 1.08 V, 0 C.
     - ``make overload`` at 12 and 16 uA, at tt, slow and fast with their trim codes.
   * - C2
     - serious
     - The clamp lifts OUT above VTH inside the rearm gap, so the comparator falls before
       the one-shot rearms and the retrigger is lost: at 12 uA with Tp = 170 ns and Trearm
       = 30 ns the count is 57 instead of 63.
     - The one-shot's input is the comparator's output OR the latch, so a packet that ends
       below VTH always retriggers.
     - ``make overload`` prints ``code_overload``.
   * - C3
     - minor
     - A filter passes a short demand pulse at the fastest corner, and a 1 ns closure at
       every packet would cost 4 % of its charge.
     - The latch samples the demand only at FIRE's fall, where it is low in normal
       operation.
     - ``power`` prints ``clamp_en_v`` at 7.5 uA; ``overload`` prints ``clamp_after_v``
       once the input is back at 4.0 uA.
   * - C4
     - minor
     - The specification names the counter as the only logic, and the clamp adds gates.
     - The clamp is analog control like the one-shot's latch and the packet's phase
       logic, in a cell of its own beside them; it holds no state across a window.
     - README, blocks table.
   * - C5
     - minor
     - With the switch closed the feedback factor changes, and the loop's phase margin
       falls to about 40 degrees for up to 35 ns, in overload only.
     - None: charge is conserved and the count in overload is 63.
     - Not covered by a row.

Review of the gated counter
===========================

The counter was changed so that each register takes a clock edge only where it can change,
to meet the plan's 5 uW for the counter (25.7 uW before). A fresh reviewer read only the
specification and the plan with the changed "Logic" text, worked the counter's sequences edge
by edge, and read OpenSTA's source and the kit's Liberty for numbers. It found the counting,
the Gray split, the carry latch, the synchronisers (each stage still has 250 ns), reset and
the test-mode sequence sound, and no major fault.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G1
     - minor (its effect major)
     - The hold check of each OR gate (clk OR NOT enable) is moved to its own edge by a hold
       multiplier of -1 on the gate's enable pin, found by its net's name. Were synthesis to
       rename the net or merge the gate, OpenSTA would warn and go on, and the check would
       pass by a period whatever the delays; a late clk at clk_end's gate would then give a
       second valid and a wrong code.
     - The SDC stops the flow with an error unless each of clk_mid, clk_sync and clk_end is
       one net driven by one gate with exactly one input that no clock reaches.
     - ``flow`` bench: the flow fails at its first timing step otherwise.
   * - G2
     - minor
     - With fire's clock at a 50 % duty, the carry latch's path to the AND gate would be
       timed against 62.5 ns where FIRE is low for only 15 ns.
     - None needed: the SDC already gives fire the waveform {0 110}, high 110 ns of 125 ns.
     - ``flow`` bench, setup at slow and fast.
   * - G3
     - minor
     - The power figure's activity comes from a zero-delay simulation of the routed netlist
       with the kit's cell models, where event order can differ from the silicon's; a netlist
       that never saw a window end would show too little activity.
     - The power bench checks its own codes: every valid code in the dumped windows must be
       60 (7.5 uA), and a run with no code fails.
     - ``flow`` bench (``flow/power_tb.sv``, ``flow/power.tcl``).
   * - G4
     - minor
     - 25.7 uW came from propagated activity and 4.5 uW from simulated activity, so the two
       do not compare.
     - Both are quoted by method: the ungated counter measured the new way draws 28.8 uW.
     - README, counter power.
