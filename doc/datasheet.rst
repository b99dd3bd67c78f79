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
     - 0.042 LSB; 8-bit mode 0.166 LSB8
   * - offset, before trim
     - <= 0.5 LSB
     - 0.241 LSB; 8-bit mode 0.263 LSB8
   * - gain error at 7.5 uA after the 27 C trim, 0 to 85 C
     - <= 1.5 LSB
     - 0.35 LSB; 8-bit mode 0.99 LSB8
   * - DNL, model
     - <= 0.5 LSB
     - 0.017 LSB; 8-bit mode 0.064 LSB8
   * - missing codes, model
     - none
     - none in either mode
   * - ENOB, model, sine at -0.5 dBFS, the counter's codes
     - >= 5.5 bit (stretch)
     - 5.42 bit, unmet
   * - test current, 3 sigma of mismatch
     - 3.9 to 4.1 uA
     - 3.971 to 4.028 uA
   * - power at 7.5 uA, tt, analog core
     - <= 130 uW
     - 97.4 uW, and 4.8 uW for the counter
   * - supply, temperature
     - 1.08 to 1.32 V, 0 to 85 C
     -

Run B is ``bash .ci/run`` on a fresh clone of commit 9e8c140, which runs ``signoff run`` on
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
     - 0.035
     - 0.033
     - 0.042
     - core, linearity
   * - offset
     - <= 0.5 LSB
     - 0.219
     - 0.206
     - 0.241
     - core, linearity
   * - gain error at 0 / 27 / 85 C
     - <= 1.5 LSB
     - 0.10 / 0.06 / 0.02
     - 0.04 / 0.01 / 0.10
     - 0.35 / 0.31 / 0.24
     - core, gain
   * - trim code chosen at 27 C (N8 at code 32)
     -
     - 28 (234.82)
     - 11 (214.27)
     - 48 (259.75)
     - core, gain
   * - code of the second window at 4.0 uA, trim 32
     - 31 to 33 (tt), 26 to 38
     - 32
     - 29
     - 34
     - core and counter, convert
   * - DNL
     - <= 0.5 LSB
     - 0.017
     - 0.017
     - 0.017
     - model, model
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - model, model
   * - model's pulse rate against the core's at 7.5 uA
     - <= 1 %
     - 0.022
     - 0.014
     - 0.029
     - model and core, model
   * - ENOB from the counter's codes (stretch)
     - >= 5.5 bit
     - 5.45
     - 5.42
     - 5.43
     - model, model
   * - test current, 30 samples, mean +- 3 sigma
     - 3.9 to 4.1 uA
     - 3.971 to 4.025
     - 3.972 to 4.028
     - 3.971 to 4.020
     - bias and integrator, testcurrent
   * - power at 7.5 uA
     - <= 130 uW
     - 97.4
     -
     -
     - core, power
   * - loop phase margin, packet fired and at rest
     - >= 60 deg
     - 75.8 to 76.2
     - 79.3 to 87.5
     - 68.6 to 70.1
     - core blocks, stability
   * - settling after a 10 us supply ramp
     - <= 10 us
     - 0
     - 0
     - 0
     - core, startup
   * - logic bench failures, reset test unknown outputs
     - 0, 0
     - 0, 0
     -
     -
     - RTL, logic
   * - counter slack setup / hold, slow and fast
     - >= 0 ns
     - 13.83 / 0.321 (slow), 14.39 / 0.108 (fast)
     -
     -
     - routed counter, flow
   * - counter route violations
     - 0
     - 0
     -
     -
     - routed counter, flow

A settling time of 0 means the period was within 1 % before the supply ramp ended. The
counter's power is 4.8 uW at the typical corner with the activity of a conversion at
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
     - 0.141
     - 0.134
     - 0.166
     - core, linearity
   * - offset
     - <= 0.5 LSB8
     - 0.220
     - 0.209
     - 0.263
     - core, linearity
   * - gain error at 0 / 27 / 85 C
     - <= 1.5 LSB8
     - 0.26 / 0.41 / 0.71
     - 0.47 / 0.63 / 0.99
     - 0.65 / 0.52 / 0.25
     - core, gain
   * - DNL, 16 windows a code
     - <= 0.5 LSB8
     - 0.064
     - 0.064
     - 0.064
     - model, model
   * - missing codes
     - 0
     - 0
     - 0
     - 0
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
     - 0.768
     - 0.699
     - 0.899
   * - clamp switch's gate at 8.0 uA
     - <= 0.1 V
     - 0.025
     - 0.019
     - 0.033
   * - packet charge at Tp against 0.8 Tp
     - <= 0.1 %
     - 0.003
     - 0.017
     - 0.010
   * - SUM's excursion during a packet
     - <= 100 mV
     - 53.1
     - 43.6
     - 60.9
   * - one-shot pulse Tp
     - 110 to 170 ns
     - 136.2
     - 136.7
     - 134.9
   * - one-shot rearm time
     - 15 to 30 ns
     - 24.1
     - 27.3
     - 22.3
   * - pulse spacing at the fastest retrigger
     - >= 125 ns
     - 160.4
     - 164.0
     - 157.2
   * - comparator delay on a 1 V/us ramp
     - <= 25 ns
     - 18.8
     - 19.5
     - 18.4
   * - test current leakage with TESTEN low
     - <= 2 nA
     - 0.0017
     - 0.0002
     - 0.0518
   * - keep-alive into SUM, 6-bit mode
     - 10.8 to 30 nA
     - 20.9
     - 19.6
     - 22.5
   * - keep-alive switch leakage, 8-bit mode, OUT in its band
     - <= 1 nA
     - 0.0004
     - 0.0005
     - 0.0025
   * - keep-alive gate on OUT, 8-bit mode
     - 0.79 to 0.88 V
     - 0.810
     - 0.810
     - 0.810
   * - keep-alive above the gate, 8-bit mode
     - 10.8 to 30 nA
     - 20.9
     - 19.6
     - 22.5
   * - OTA offset, 30 samples, mean +- 3 sigma
     - -10 to 10 mV
     - -3.65 to 3.96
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
     - 0.5066
     - 0.5090
     - 0.5144
   * - smallest step
     - >= 0.25 %
     - 0.4786
     - 0.4885
     - 0.4582
   * - code 0 against code 32
     - <= -16 %
     - -16.055
     - -16.063
     - -16.046
   * - code 63 against code 32
     - >= 15 %
     - 15.582
     - 15.573
     - 15.596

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
enob_fine_pulse_times (6.26, 6.29 and 6.22 bits at tt, slow and fast in run B), which is not a row and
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
31.25 kHz, 0.0006 LSB: far below the quantisation. These figures are an upper bound: the
bench holds OUT with a 1 MOhm DC path across Cf, which the core does not have, and below about
20 kHz, where 1 MOhm is below the impedance of Cf's 8 pF, that path doubles the OTA's share.
The estimate leaves out the comparator's decision noise, the one-shot's jitter and the packet's
kT/C noise, which reach the count only through the timing of the pulses.

Drawn blocks
============

The integrator, comparator, one-shot, packet and clamp are drawn (``layout/``), each with its
own configuration of kind analog that ends in SIGNOFF PASS, except the packet's, which ends in SIGNOFF OPEN with its trim_step row pending, in run B: drc, lvs, extraction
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
     - 14651 um2
     - 440 fF
     - GBW >= 27 MHz: 32.9 / 35.7 / 28.5 MHz
   * - comparator
     - 587 um2
     - 34 fF
     - delay <= 25 ns: 19.8 / 20.3 / 19.7 ns;
       30 samples 18.6 to 21.1 ns; offset, mean +- 3 sigma of 30
       samples, -7.9 to 9.5 mV
   * - one-shot
     - 941 um2
     - 98 fF
     - Tp 110 to 170 ns: 136.2 / 136.7 / 134.9 ns;
       30 samples Tp 130.4 to 144.4 ns, Trearm 22.9 to 25.1 ns
   * - packet
     - 49491 um2
     - 1148 fF
     - charge at code 32, 1.76 to 2.24 pC: 2.036 / 2.229 / 1.842 pC;
       30 samples 2.0348 to 2.0366 pC; the trim's rows in the results
   * - clamp
     - 466 um2
     - 63 fF
     - OUT's recovery towards SUM in a 15 ns gap >= 50 %: 99.96 / 67.6 / 99.97 %;
       TRIG delay <= 2.5 ns: 0.64 / 1.02 / 0.44 ns
   * - counter
     - 197.5 x 197.5 um die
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

``signoff/pending`` holds two items. The first is the packet's trim_step row: its largest
step between neighbouring trim codes is 0.5066 to 0.5144 % of code 32's charge against 0.5 %.
With code 32 as the reference and code 0 at least 16 % below it, the 32 steps below code 32
add up to at least 16 %, so the largest is at least 0.5016 % and reaches 0.5 % only with
every weight exact (three attempts in ``doc/failures.rst``). It leaves at most 0.26 % of gain
after the trim, inside gain_error8. The second is the packet switches' charge into SUM, +2.19 fC
a packet at fast (``make packet-injection``, the circuit of run B) against the plan's 2 fC: a
fixed 0.1 % of the packet that the trim takes out with the gain, so no row moves.

The enob stretch row is unmet from the counter's codes; the fine code needs the pulse time
stamps described above, which the counter does not give yet. The bias block is not drawn, and
the routes between the blocks are estimated loads in ``spice/orcip_core.spice``.
