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

Review of the built converter
=============================

The converter as signed off (every specification row met) was reviewed by three reviewers
who had no part in it, one kind of failure each: the analog circuit in ordinary operation
and at its limits; the model, counter, flow and measurement scripts; the drawn blocks with
their extraction. They read the netlists, benches, scripts, layouts and configurations; the
analog reviewer ran whole-core decks of its own at 8 uA at slow and fast on the extracted
blocks, the logic reviewer ran the tests, the logic bench and mutations of the counter, and
the layout reviewer ran the comparator's own configuration, compared every merged netlist
with Magic's and ran the kit's antenna deck on two blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 10 38 27 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R18
     - serious (figure)
     - The stretch row enob printed 6.2 bits from a fine code that the host worked out from
       the model's FIRE times, which the IP does not give out. The counter's own codes of
       the same sine give 5.4 bits.
     - enob is taken from the counter's codes of the model's sine and printed as the unmet
       stretch row it is (signoff/pending); the interpolated figure is printed beside it as
       the project figure ``enob_fine_pulse_times``, named as such, until the counter gives
       its stamps.
     - ``model`` bench, rows enob (counter codes) and the printed figure
       enob_fine_pulse_times; README and datasheet.
   * - R19
     - serious (layout)
     - ``layout/orcip_packet.py`` read the schematic and placed its tracks with a left-edge
       channel router, so an edit of the schematic could re-pack the tracks beside TOP
       unseen.
     - The packet's placement and its Metal3 track and Metal4 column tables are written out
       in the script, with TOP's neighbours chosen and shielded; it reads no schematic and
       runs no router. Redrawn once with the 6-bit trim array.
     - ``signoff/orcip_packet.toml`` (drc, lvs, pex, its row) and the whole-core rows on the
       new extraction.
   * - R20
     - moderate (model)
     - The model missed currents into SUM that the block benches measure (the test
       current's leakage when off), so it read up to 1.2 % off the core at 0.5 uA at fast.
     - The model takes the test current's leakage, the keep-alive (on and gated) and the
       membrane's own offset current from the block benches at the corner. A project row
       model_range compares the model's rate with the whole core's at 0.5, 2 and 4 uA.
     - ``model_range`` row, every corner (within 0.5 % or 0.02 LSB, whichever is larger).
   * - R21
     - minor (model)
     - The model had no overload clamp: after 16 uA for a window its next window at 4 uA held
       34 pulses against the core's 32.
     - The clamp is modelled: OUT moves towards SUM in the rearm gap after a packet that
       ended below VTH, with the time constant from the clamp bench.
     - ``model`` bench: the clamp's time constant from ``benches/clamp.sp``; the model's
       overload case in ``tests/test_model.py`` against the core's recorded ``make
       overload`` result.
   * - R22
     - minor (flow)
     - ``flow/corner_sta.tcl`` wrote unannotated nets, unconstrained endpoints and slew,
       capacitance and fanout violators into ``paths_CORNER.rpt``, and the flow bench never
       read them.
     - The flow bench reads those sections and fails on any entry or on a missing section.
     - ``tests/test_flow_report.py`` with the reports in ``tests/cases/flow`` (a garbled and
       a failing one); ``flow`` bench.
   * - R23
     - minor (bench)
     - No row held the clamp open inside 0 to 8 uA, and the comparator bench loaded the
       comparator with the one-shot only.
     - A row on the clamp switch's gate at 8 uA; the comparator bench loads the comparator
       with the clamp and the one-shot as in the core.
     - ``clamp_open`` row, every corner; comparator_delay on the new load.
   * - R24
     - minor (docs)
     - The README said that the linearity rate comes from pulses 2 to 7; the script uses 2
       to 4.
     - README corrected.
     - Reading of ``scripts/rate_fit.py`` against the README.

Review of the 8-bit mode plan
=============================

The plan's section on the 8-bit mode and the fine code was reviewed by one reviewer who had
no part in it and read only the specification and the plan, by reading and arithmetic; no
circuit was simulated. Each finding changed the plan; none eases a limit.

.. list-table::
   :header-rows: 1
   :widths: 5 10 38 27 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - serious
     - gain_error8 <= 1.5 LSB8 is 0.625 % at code 240. With 1 % trim steps the +10 % MIM
       corner leaves up to 0.55 % (1.32 LSB8) at 27 C, about 1.6 LSB8 at 0 or 85 C.
     - A 6-bit trim of 0.5 % steps (a 10 fF and a 20 fF unit, then 1, 2, 4 and 8 units of
       40 fF), -16 % to +15.5 % around code 32.
     - ``gain`` bench: gain_error8 at every corner and at 0, 27 and 85 C; ``packet`` bench
       at code 32 and at the trim code; ``packet_codes`` in ``signoff/orcip_packet.toml``:
       each bit's weight at every corner, rows trim_step, trim_monotonic, trim_range_low and
       trim_range_high. trim_step is unmet (0.51 % against 0.5 %) and stands in
       signoff/pending: with code 32 as reference, 0.5 % steps and a reach of 16 % below mid
       hold together only with every weight exact (doc/failures.rst). ``make
       packet-codes`` runs the packet bench's width and SUM budgets at all 64 codes, and
       ``make packet-mismatch`` the trim's bench on 30 mismatch samples; both are recorded
       in the README.
   * - R26
     - serious (CI)
     - A trim search over every code would run about 33 whole-core points a corner and
       temperature; convert8 simulates about 200 us.
     - The search stays on the code computed from the mid code's rate and its neighbours at
       27 C and reuses it at 0 and 85 C; convert8 is a make target with its result
       recorded.
     - ``.ci/run``'s printed CPU time (143 CPU-minutes on a fresh clone of 9e8c140);
       ``make convert8`` recorded in the README. The
       added runs took CI to about 206 CPU-minutes, so the gain, model, linearity, startup
       and packet benches' records were shortened where runs show that no figure moves by
       more than a tenth of its margin (README, "Getting started").
   * - R27
     - serious
     - The offset8 budget left out the OTA's mismatch offset over 1 MOhm and a new keep-alive
       switch's leakage on SUM: a 3 sigma die read 0.51 to 0.54 LSB8.
     - In 8-bit mode the keep-alive flows only while OUT is above its band; the test
       current's leakage when off <= 2 nA and the keep-alive switch's <= 1 nA at 85 C.
     - offset8 and ota_offset rows; itest_leakage (<= 2 nA) and keepalive_switch_leakage
       (<= 1 nA), every corner; keepalive_gate (0.79 to 0.88 V on OUT, above the band) and
       keepalive8 (the gated keep-alive's current above the gate), every corner, from the
       ``itest_sweep`` bench.
   * - R28
     - serious (mode change)
     - A keep-alive gated by OUT parks OUT at the gate (about 0.81 V) at zero input, adding
       up to a quarter packet to the deficit of R16.
     - The keep-alive is gated in 8-bit mode only; in 8-bit mode the first full window
       after a step from zero must read within 1.5 LSB8, in 6-bit mode within 1 LSB (R16).
     - ``make step`` (benches step and step8) at both MIM corners, recorded in the README.
   * - R29
     - minor
     - Stamps counted in whole CLK cycles can both be 0 when the pulses on either side of a
       window end fall within one cycle of it, so the fine code's phase is 0/0.
     - Stamps count CLK edges between the edge where the synchronised count changes and the
       window's edges (stamp_first >= 1).
     - Comes with the counter's stamps, after the 8-bit mode: a logic bench case at 8 uA's
       rate and the host formula's tests.
