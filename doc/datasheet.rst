=============================================================
Orcip: 6-bit and 8-bit integrate-and-fire current-input ADC
=============================================================

Orcip converts a sensor current of 0 to 8 uA into a code at the end of every counting window.
In 6-bit mode a window is 16 us and the code runs from 0 to 63 (62.5 kS/s, 125 nA a code); in
8-bit mode a window is 64 us and the code runs from 0 to 255 (15.625 kS/s, 31.25 nA a code).
It is built on IHP SG13G2 with 1.2 V MOS devices and cap_cmim capacitors and runs from 1.08
to 1.32 V at 0 to 85 C.

The sensor current integrates without pause on the 8 pF feedback capacitor of a Miller
integrator, so the integrator's output OUT ramps down. When OUT falls below VTH a
continuous-time comparator triggers a one-shot, and the one-shot's pulse (FIRE, about 136 ns)
makes the packet block take one 2 pC packet (2 pF x VREF) out of the summing node. OUT steps
back up by 0.25 V and nothing is reset. A counter counts the pulses in a window of 64 or 256
cycles of the 4 MHz clock; that count is the code, and the charge left on the integrator at a
window end is carried into the next window, so no input charge is lost between codes.

.. contents::
   :local:

Summary
=======

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - specification
     - worst of tt, slow and fast (run B)
   * - input range, LSB, sample rate
     - 0 to 8 uA, 125 nA, 62.5 kS/s
     - 8-bit mode: 31.25 nA, 15.625 kS/s
   * - integral nonlinearity
     - <= 0.5 LSB
     - @W:inl:3@ LSB; 8-bit mode @W:inl8:3@ LSB8
   * - offset, before trim
     - <= 0.5 LSB
     - @W:offset:3@ LSB; 8-bit mode @W:offset8:3@ LSB8
   * - gain error at 7.5 uA after the 27 C trim, 0 to 85 C
     - <= 1.5 LSB
     - @W:gain_error:2@ LSB; 8-bit mode @W:gain_error8:2@ LSB8
   * - DNL, model
     - <= 0.5 LSB
     - @W:dnl:3@ LSB; 8-bit mode @W:dnl8:3@ LSB8
   * - missing codes, model
     - none
     - none in either mode
   * - ENOB, model, sine at -0.5 dBFS, the counter's codes
     - >= 5.5 bit (stretch)
     - @W-:enob:2@ bit, unmet
   * - test current, 3 sigma of mismatch
     - 3.9 to 4.1 uA
     - @R:test_current:3@ uA
   * - power at 7.5 uA, tt, analog core
     - <= 130 uW
     - {power|tt|1} uW, and @COUNTERUW@ uW for the counter
   * - supply, temperature
     - 1.08 to 1.32 V, 0 to 85 C
     -

Run B is ``bash .ci/run`` on a fresh clone of commit @COMMIT@, which runs ``signoff run`` on
every configuration in ``signoff/``, on the whole core with the integrator, comparator,
one-shot, packet and clamp simulated from their extracted layouts and the bias block from its
schematic. The model's rows use parameters that the same run measured on those extracted
blocks. The 8-bit figures are the project's own rows; the specification's rows are the
6-bit mode's.

Pins
====

The analog core (``spice/orcip_core.spice``) and the counter (``rtl/orcip_counter.sv``) are
joined by FIRE, TESTEN and MODE8.

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - pin
     - type
     - function and condition
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - IIN
     - analog in
     - the summing node. The sensor current flows into the pin (0 to 8 uA); the sensor's
       far end and its 1 MOhm and 2 pF return to VCM
   * - IBIAS
     - analog
     - 1 uA drawn out of the pin by the bias source. The source needs at least 1 GOhm of
       output resistance: the pin sits at 0.53 to 0.90 V, and Vpin / R moves every block's
       bias and the test current by the same share (0.07 % at 1 GOhm, 0.7 % at 100 MOhm)
   * - VCM
     - reference
     - 0.55 V, the integrator's virtual ground and the sensor's return
   * - VRST
     - reference
     - 0.55 V, the rest level of the packet capacitor's top plates
   * - VREF
     - reference
     - 1.00 V. Each packet takes Cref x VREF from it, 2.00 pC at trim code 32 (1.68 to
       2.31 pC over the trim codes), so its average current equals the input current. The
       keep-alive's gate in 8-bit mode is a divider from VREF. The figures below hold with
       100 Ohm and 1 pF at the pin
   * - VTH
     - reference
     - 0.50 V, the comparator's threshold on OUT
   * - TRIM0 to TRIM5
     - digital in, static
     - trim code, 0 to 63: the packet takes 168 + code units of 10 fF (a quarter of its
       40 fF unit), so code 32 gives 2.00 pF and each step is 0.5 % of it (-16 % at code 0,
       +15.5 % at code 63)
   * - OUT
     - analog out
     - the integrator's output, for observation only; it moves between 0.41 and 0.78 V
   * - CLK
     - digital in
     - 4 MHz
   * - RST_N
     - digital in
     - asynchronous reset, active low
   * - TEST
     - digital in
     - test mode request, taken at a window end
   * - MODE8
     - digital in
     - 8-bit mode request, taken at a window end
   * - CODE[11:0], VALID
     - digital out
     - the code of the last window, with VALID high for one CLK cycle
   * - TEST_EN, MODE8_EN
     - digital out
     - the window's modes; they drive the core's TESTEN and MODE8

Power-on
--------

Every reference (VCM, VRST, VREF, VTH) and the bias current must come up with VDD and never
exceed it: a reference above VDD forward-biases the n-wells of the switches that it reaches.
The core starts by itself, and at 4.0 uA the pulse period is within 1 % of its final value
as soon as a 10 us supply ramp ends. RST_N must be pulsed low once VDD is up; the counter
releases it on CLK in 6-bit mode. After RST_N rises, the first window gives no code, and the
first VALID comes at the end of the second window.

Normal operation
================

With TEST and MODE8 low, a window is 64 CLK cycles (16 us). At each window end the counter
gives the number of FIRE pulses since the last window end as CODE, saturated at 63, with
VALID high for one cycle. The code is N = I x 16 us / Q rounded up or down, where the residue
of each window is carried into the next. So the codes of K windows in a row add up to K x N
within 1: a steady input whose N is 32.2 gives 32 in four windows of five and 33 in the
fifth.

The trim is chosen once a die at 27 C in 8-bit mode, whose gain row is the tighter: with
7.5 uA into IIN, the code whose count is nearest 240. The gain search
(``scripts/gain_trim.py``) runs code 32, computes the code that its count asks for (the
packet at code c is 0.84 + 0.005 c of its value at code 32) and tries that code's neighbour on
the side of 240. The 6-bit mode keeps the same trim. A 20 nA keep-alive from the bias block
flows into IIN at every input in 6-bit mode, so that a zero or slightly reversed sensor
current still fires now and then; it adds 0.16 to 0.18 LSB of offset.

An input above full scale saturates the code. The one-shot then fires again as soon as it
rearms, and a clamp joins OUT to SUM in the rearm gap after any packet that ended with OUT
still below VTH, so the first window back in range reads right.

8-bit mode
==========

With MODE8 high a window is 256 CLK cycles (64 us) and the code runs from 0 to 255, 31.25 nA
a code. MODE8 obeys the rules of TEST: it is synchronised to CLK, takes effect at the window
end that follows, the first window after a change gives no code, and each VALID code carries
the mode of the window that it counted (MODE8_EN changes one clock after that window's
VALID). The count is held in a 14-bit Gray counter, so the 8192 pulses of a 4096-cycle window
at the fastest retrigger (125 ns) do not wrap it.

The analog path is the same as in 6-bit mode, but the keep-alive would add 0.67 LSB8 of
offset. In 8-bit mode MODE8 turns it into a gated current: it flows only while OUT is above a
gate at about 0.81 V (17/21 of VREF, with hysteresis), above OUT's highest peak in normal
operation (0.78 V). A zero or slightly reversed input lets OUT rise to the gate, where the
keep-alive holds it, so the loop never stalls and a step from zero is counted from the gate.
In range the gate is closed and only its switch's leakage reaches SUM.

Two sweeps outside CI show the mode on the whole core with the counter acting (extracted
blocks, commit 774a2c7, whose packet differs from today's only by its late ramp capacitor).
``make convert8`` converts 4.0 uA at tt with trim 28: both valid 8-bit windows read 128.
``make step`` holds zero input with a 3 sigma OTA offset current drawn out of SUM and steps
to 0.5 uA (16 LSB8) at a window start: OUT waits at 0.811 V (slow) and 0.807 V (fast), at
the gate, and the first full window reads 15 at both MIM corners, within the 1.5 LSB8 that
the first window after a step from zero may miss by.

Test mode
=========

TEST is synchronised to CLK and takes effect at the window end that follows. In test mode a
window is 16 times as long (1024 cycles in 6-bit mode, 4096 in 8-bit mode), TEST_EN is high
and the bias block adds its 4.0 uA test current into IIN. With no sensor current the code is
4.0 uA x 256 us / 2 pC = 512 in 6-bit test mode, plus about 2.7 counts of keep-alive, and
4.0 uA x 1024 us / 2 pC = 2048 in 8-bit test mode, where the keep-alive is gated off. Test
codes saturate at 1023 and 4095. The first window after a change of mode gives no code, and
each VALID code carries the mode of the window that it counted.

Results
=======

Every figure below is from run B unless another run is named. A cell gives the worst figure
at that corner. "Core" means the whole core as above; "model" the real-number model with this
corner's parameters and the RTL counter in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - figure
     - limit
     - tt
     - slow
     - fast
     - netlist, bench
   * - INL
     - <= 0.5 LSB
     - {inl|tt|3}
     - {inl|slow|3}
     - {inl|fast|3}
     - core, linearity
   * - offset
     - <= 0.5 LSB
     - {offset|tt|3}
     - {offset|slow|3}
     - {offset|fast|3}
     - core, linearity
   * - gain error at 0 / 27 / 85 C
     - <= 1.5 LSB
     - {gain_error|tt temp=0|2} / {gain_error|tt temp=27|2} / {gain_error|tt temp=85|2}
     - {gain_error|slow temp=0|2} / {gain_error|slow temp=27|2} / {gain_error|slow temp=85|2}
     - {gain_error|fast temp=0|2} / {gain_error|fast temp=27|2} / {gain_error|fast temp=85|2}
     - core, gain
   * - trim code chosen at 27 C (N8 at code 32)
     -
     - @TRIM_TT@
     - @TRIM_SLOW@
     - @TRIM_FAST@
     - core, gain
   * - code of the second window at 4.0 uA, trim 32
     - 31 to 33 (tt), 26 to 38
     - {convert|tt|0}
     - {convert|slow|0}
     - {convert|fast|0}
     - core and counter, convert
   * - DNL
     - <= 0.5 LSB
     - {dnl|tt|3}
     - {dnl|slow|3}
     - {dnl|fast|3}
     - model, model
   * - missing codes
     - 0
     - {missing_codes|tt|0}
     - {missing_codes|slow|0}
     - {missing_codes|fast|0}
     - model, model
   * - model's pulse rate against the core's at 7.5 uA
     - <= 1 %
     - {model_agreement|tt|3}
     - {model_agreement|slow|3}
     - {model_agreement|fast|3}
     - model and core, model
   * - ENOB from the counter's codes (stretch)
     - >= 5.5 bit
     - {enob|tt|2}
     - {enob|slow|2}
     - {enob|fast|2}
     - model, model
   * - test current, 30 samples, mean +- 3 sigma
     - 3.9 to 4.1 uA
     - {test_current|tt, 3sigma of 30 samples|3}
     - {test_current|slow, 3sigma of 30 samples|3}
     - {test_current|fast, 3sigma of 30 samples|3}
     - bias and integrator, testcurrent
   * - power at 7.5 uA
     - <= 130 uW
     - {power|tt|1}
     -
     -
     - core, power
   * - loop phase margin, packet fired and at rest
     - >= 60 deg
     - {stability|tt|1}
     - {stability|slow|1}
     - {stability|fast|1}
     - core blocks, stability
   * - settling after a 10 us supply ramp
     - <= 10 us
     - {startup|tt|0}
     - {startup|slow|0}
     - {startup|fast|0}
     - core, startup
   * - logic bench failures, reset test unknown outputs
     - 0, 0
     - {logic_bench|tt|0}, {logic_reset|tt|0}
     -
     -
     - RTL, logic
   * - counter slack setup / hold, slow and fast
     - >= 0 ns
     - {flow_setup_slow|tt|2} / {flow_hold_slow|tt|3} (slow), {flow_setup_fast|tt|2} / {flow_hold_fast|tt|3} (fast)
     -
     -
     - routed counter, flow
   * - counter route violations
     - 0
     - {flow_violations|tt|0}
     -
     -
     - routed counter, flow

A settling time of 0 means the period was within 1 % before the supply ramp ended. The
counter's power is @COUNTERUW@ uW at the typical corner with the activity of a conversion at
7.5 uA, simulated on its routed netlist (flow bench).

The 8-bit mode's figures, the project's own rows, in LSB8 (31.25 nA):

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - figure
     - limit
     - tt
     - slow
     - fast
     - netlist, bench
   * - INL
     - <= 0.5 LSB8
     - {inl8|tt|3}
     - {inl8|slow|3}
     - {inl8|fast|3}
     - core, linearity
   * - offset
     - <= 0.5 LSB8
     - {offset8|tt|3}
     - {offset8|slow|3}
     - {offset8|fast|3}
     - core, linearity
   * - gain error at 0 / 27 / 85 C
     - <= 1.5 LSB8
     - {gain_error8|tt temp=0|2} / {gain_error8|tt temp=27|2} / {gain_error8|tt temp=85|2}
     - {gain_error8|slow temp=0|2} / {gain_error8|slow temp=27|2} / {gain_error8|slow temp=85|2}
     - {gain_error8|fast temp=0|2} / {gain_error8|fast temp=27|2} / {gain_error8|fast temp=85|2}
     - core, gain
   * - DNL, 16 windows a code
     - <= 0.5 LSB8
     - {dnl8|tt|3}
     - {dnl8|slow|3}
     - {dnl8|fast|3}
     - model, model
   * - missing codes
     - 0
     - {missing_codes8|tt|0}
     - {missing_codes8|slow|0}
     - {missing_codes8|fast|0}
     - model, model

The same run holds the blocks' budgets at every corner:

.. list-table::
   :header-rows: 1
   :widths: 44 16 12 12 12

   * - figure (core blocks)
     - limit
     - tt
     - slow
     - fast
   * - model's rate against the core's at 0.5, 2 and 4 uA, share of the tolerance
     - <= 1
     - {model_range|tt|3}
     - {model_range|slow|3}
     - {model_range|fast|3}
   * - clamp switch's gate at 8.0 uA
     - <= 0.1 V
     - {clamp_open|tt|3}
     - {clamp_open|slow|3}
     - {clamp_open|fast|3}
   * - packet charge at Tp against 0.8 Tp
     - <= 0.1 %
     - {packet_width|tt|3}
     - {packet_width|slow|3}
     - {packet_width|fast|3}
   * - SUM's excursion during a packet
     - <= 100 mV
     - {packet_sum_step|tt|1}
     - {packet_sum_step|slow|1}
     - {packet_sum_step|fast|1}
   * - one-shot pulse Tp
     - 110 to 170 ns
     - {oneshot_tp|tt|1}
     - {oneshot_tp|slow|1}
     - {oneshot_tp|fast|1}
   * - one-shot rearm time
     - 15 to 30 ns
     - {oneshot_trearm|tt|1}
     - {oneshot_trearm|slow|1}
     - {oneshot_trearm|fast|1}
   * - pulse spacing at the fastest retrigger
     - >= 125 ns
     - {oneshot_spacing|tt|1}
     - {oneshot_spacing|slow|1}
     - {oneshot_spacing|fast|1}
   * - comparator delay on a 1 V/us ramp
     - <= 25 ns
     - {comparator_delay|tt|1}
     - {comparator_delay|slow|1}
     - {comparator_delay|fast|1}
   * - test current leakage with TESTEN low
     - <= 2 nA
     - {itest_leakage|tt|4}
     - {itest_leakage|slow|4}
     - {itest_leakage|fast|4}
   * - keep-alive into SUM, 6-bit mode
     - 10.8 to 30 nA
     - {keepalive|tt|1}
     - {keepalive|slow|1}
     - {keepalive|fast|1}
   * - keep-alive switch leakage, 8-bit mode, OUT in its band
     - <= 1 nA
     - {keepalive_switch_leakage|tt|4}
     - {keepalive_switch_leakage|slow|4}
     - {keepalive_switch_leakage|fast|4}
   * - keep-alive gate on OUT, 8-bit mode
     - 0.79 to 0.88 V
     - {keepalive_gate|tt|3}
     - {keepalive_gate|slow|3}
     - {keepalive_gate|fast|3}
   * - keep-alive above the gate, 8-bit mode
     - 10.8 to 30 nA
     - {keepalive8|tt|1}
     - {keepalive8|slow|1}
     - {keepalive8|fast|1}
   * - OTA offset, 30 samples, mean +- 3 sigma
     - -10 to 10 mV
     - {ota_offset|tt, 3sigma of 30 samples|2}
     -
     -

The trim array's rows, on the packet alone (``signoff/orcip_packet.toml``, packet_codes):

.. list-table::
   :header-rows: 1
   :widths: 44 16 12 12 12

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - largest step between neighbouring codes, % of code 32's charge
     - <= 0.5 % (unmet)
     - {orcip_packet.trim_step|tt|4}
     - {orcip_packet.trim_step|slow|4}
     - {orcip_packet.trim_step|fast|4}
   * - smallest step
     - >= 0.25 %
     - {orcip_packet.trim_monotonic|tt|4}
     - {orcip_packet.trim_monotonic|slow|4}
     - {orcip_packet.trim_monotonic|fast|4}
   * - code 0 against code 32
     - <= -16 %
     - {orcip_packet.trim_range_low|tt|3}
     - {orcip_packet.trim_range_low|slow|3}
     - {orcip_packet.trim_range_low|fast|3}
   * - code 63 against code 32
     - >= 15 %
     - {orcip_packet.trim_range_high|tt|3}
     - {orcip_packet.trim_range_high|slow|3}
     - {orcip_packet.trim_range_high|fast|3}

``make packet-codes`` runs the packet bench's budgets at each of the 64 trim codes: the
largest width error is 0.0034, 0.0184 and 0.0133 % (codes 1, 43 and 7) and the largest SUM
step 53.1, 43.6 and 60.9 mV (code 63) at tt, slow and fast, against 0.1 % and 100 mV. ``make
packet-mismatch`` runs the trim's bench on 30 mismatch samples of the packet at tt: the
smallest step stays at 0.455 % or more in every sample (trim_monotonic, 0.25 %), and the
largest runs from 0.505 to 0.541 % (trim_step, unmet as above). Both ran on the circuit of
run B (extracted); ``make packet-codes`` ran with the solver's abstol at 1e-10, which run B no longer sets.

Fine code
=========

The count alone quantises each window to a whole pulse, with the residue carried. On a sine
that gives the ENOB of a first-order shaped quantiser, about 5.4 bits over the full band, so
the enob row (5.5 bits, a stretch row) is unmet. The enob row is taken from the counter's
codes of the model's sine. A fine code would meet it: the pulse count n(t) is interpolated
linearly between pulses, and the fine code of a window is n at its end less n at its start.
The digital side must then give, for every window end, the CLK cycle of the last FIRE pulse
before it and of the first after it (a time stamp of 250 ns resolution, counted in the CLK
domain). The counter does not give them yet. The model bench computes that fine code from
the model's FIRE times rounded down to the CLK period and prints it as a project figure,
enob_fine_pulse_times (@ENOBFINE@ bits at tt, slow and fast in run B), which is not a row and
not what the IP gives out today.

Curves
======

Made by ``scripts/datasheet_plots.py`` (``make plots``) from run B's model and linearity
benches at tt.

.. figure:: plots/transfer.png

   6-bit mode: code against input current on the model's slow ramp (64 windows a code), and
   the DNL of codes 1 to 62.

.. figure:: plots/transfer8.png

   8-bit mode: code against input current on the model's slow ramp (16 windows a code), and
   the DNL of codes 1 to 254.

.. figure:: plots/rate.png

   Pulse rate of the whole core, as N = rate x 16 us, at nine input currents (extracted
   blocks, trim 32, linearity bench). In 8-bit mode N8 = 4 N less the keep-alive's share.

.. figure:: plots/packet.png

   FIRE, OUT and SUM through one packet at trim 32 with 7.5 uA in: the integrator and packet
   extracted, FIRE a bench pulse of the one-shot's width (the model bench's packet run).

.. figure:: plots/spectrum.png

   Spectrum of a 1.02 kHz sine at -0.5 dBFS over 4096 windows (model, rectangular window,
   coherent): the counter's codes (the enob row) and the fine code interpolated from the
   pulse times (a project figure). The noise rises with frequency: the residue carried from
   window to window shapes the quantisation error to first order.

Noise
=====

ngspice has no periodic noise analysis, and its devices are silent in transient, so the
noise of this clocked circuit is only an estimate, from ``.noise`` of the integrator with its
packet idle, the bias block, the comparator's load and the sensor's 1 MOhm and 2 pF, at its
operating point between pulses (``make noise``, ``benches/noise.sp``, at tt on commit
7e05f53). The input-referred current noise is 720 fA/rtHz at 1 kHz and 78 pA rms from 1 Hz to
31.25 kHz, 0.0006 LSB: far below the quantisation. It leaves out the comparator's decision
noise, the one-shot's jitter and the packet's kT/C noise, which reach the count only through
the timing of the pulses.

Drawn blocks
============

The integrator, comparator, one-shot, packet and clamp are drawn (``layout/``), each with its
own configuration of kind analog that ends in @BLOCKVERDICTS@ in run B: drc, lvs, extraction
(capacitance) and rows on the block alone, extracted. The bias block is simulated from its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 60

   * - block
     - area
     - wiring
     - rows on the extracted block alone (tt / slow / fast, or 30 samples at tt)
   * - integrator
     - @F:orcip_integrator.area_um2:0@ um2
     - @F:orcip_integrator.wiring_fF:0@ fF
     - GBW >= 27 MHz: {orcip_integrator.gbw|tt|1} / {orcip_integrator.gbw|slow|1} / {orcip_integrator.gbw|fast|1} MHz
   * - comparator
     - @F:orcip_comparator.area_um2:0@ um2
     - @F:orcip_comparator.wiring_fF:0@ fF
     - delay <= 25 ns: {orcip_comparator.delay|tt|1} / {orcip_comparator.delay|slow|1} / {orcip_comparator.delay|fast|1} ns;
       30 samples @R:orcip_comparator.delay_mismatch:1@ ns; offset, mean +- 3 sigma of 30
       samples, {orcip_comparator.offset|tt, 3sigma of 30 samples|1} mV
   * - one-shot
     - @F:orcip_oneshot.area_um2:0@ um2
     - @F:orcip_oneshot.wiring_fF:0@ fF
     - Tp 110 to 170 ns: {orcip_oneshot.oneshot_tp|tt|1} / {orcip_oneshot.oneshot_tp|slow|1} / {orcip_oneshot.oneshot_tp|fast|1} ns;
       30 samples Tp @R:orcip_oneshot.tp_mismatch:1@ ns, Trearm @R:orcip_oneshot.trearm_mismatch:1@ ns
   * - packet
     - @F:orcip_packet.area_um2:0@ um2
     - @F:orcip_packet.wiring_fF:0@ fF
     - charge at code 32, 1.76 to 2.24 pC: {orcip_packet.packet_charge|tt|3} / {orcip_packet.packet_charge|slow|3} / {orcip_packet.packet_charge|fast|3} pC;
       30 samples @R:orcip_packet.charge_mismatch:4@ pC; the trim's rows in the results
   * - clamp
     - @F:orcip_clamp.area_um2:0@ um2
     - @F:orcip_clamp.wiring_fF:0@ fF
     - OUT's recovery towards SUM in a 15 ns gap >= 50 %: {orcip_clamp.switch_recovery|tt|2} / {orcip_clamp.switch_recovery|slow|1} / {orcip_clamp.switch_recovery|fast|2} %;
       TRIG delay <= 2.5 ns: {orcip_clamp.trig_delay|tt|2} / {orcip_clamp.trig_delay|slow|2} / {orcip_clamp.trig_delay|fast|2} ns
   * - counter
     - @DIE@ die
     - routed
     - see the results

.. list-table::

   * - .. image:: layout/orcip_integrator.png
     - .. image:: layout/orcip_packet.png
   * - .. image:: layout/orcip_comparator.png
     - .. image:: layout/orcip_oneshot.png
   * - .. image:: layout/orcip_clamp.png
     - .. image:: flow/orcip_counter.png

Open items
==========

``signoff/pending`` holds one row, the packet's trim_step: its largest step between
neighbouring trim codes is @R:orcip_packet.trim_step:4@ % of code 32's charge against 0.5 %.
With code 32 as the reference and code 0 at least 16 % below it, the 32 steps below code 32
add up to at least 16 %, so the largest is at least 0.5016 % and reaches 0.5 % only with
every weight exact (three attempts in ``doc/failures.rst``). It leaves at most 0.26 % of gain
after the trim, inside gain_error8.

The enob stretch row is unmet from the counter's codes; the fine code needs the pulse time
stamps described above, which the counter does not give yet. The bias block is not drawn, and
the routes between the blocks are estimated loads in ``spice/orcip_core.spice``.
