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
     - worst of tt, slow and fast (run A)
   * - input range, LSB, sample rate
     - 0 to 8 uA, 125 nA, 62.5 kS/s
     -
   * - integral nonlinearity
     - <= 0.5 LSB
     - 0.041 LSB
   * - offset, before trim
     - <= 0.5 LSB
     - 0.272 LSB
   * - gain error at 7.5 uA after the 27 C trim, 0 to 85 C
     - <= 1.5 LSB
     - 0.46 LSB
   * - DNL, model
     - <= 0.5 LSB
     - 0.033 LSB
   * - missing codes, model
     - none
     - none
   * - ENOB, model, sine at -0.5 dBFS, fine code
     - >= 5.5 bit (stretch)
     - 6.21 bit (5.41 bit from the count alone)
   * - test current, 3 sigma of mismatch
     - 3.9 to 4.1 uA
     - 3.971 to 4.028 uA
   * - power at 7.5 uA, tt, analog core
     - <= 130 uW
     - 95.8 uW, and 4.5 uW for the counter
   * - supply, temperature
     - 1.08 to 1.32 V, 0 to 85 C
     -

Run A is ``signoff run`` of every configuration in ``signoff/`` at commit 93008f3, on the
whole core with the integrator, comparator, one-shot, packet and clamp simulated from their
extracted layouts and the bias block from its schematic. The model's rows use parameters that
the same run measured on those extracted blocks.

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

Every figure below is from run A unless another run is named. A cell gives the worst figure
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
     - 0.041
     - core, linearity
   * - offset
     - <= 0.5 LSB
     - 0.219
     - 0.206
     - 0.272
     - core, linearity
   * - gain error at 0 / 27 / 85 C
     - <= 1.5 LSB
     - 0.06 / 0.02 / 0.05
     - 0.34 / 0.38 / 0.46
     - 0.31 / 0.28 / 0.24
     - core, gain
   * - trim code chosen at 27 C (N untrimmed)
     -
     - 7 (58.84)
     - 3 (53.68)
     - 12 (65.10)
     - core, gain
   * - code of the second window at 4.0 uA, trim 8
     - 31 to 33 (tt), 26 to 38
     - 32
     - 29
     - 34
     - core and counter, convert
   * - DNL
     - <= 0.5 LSB
     - 0.033
     - 0.024
     - 0.030
     - model, model
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - model, model
   * - model's pulse rate against the core's at 7.5 uA
     - <= 1 %
     - 0.031
     - 0.012
     - 0.008
     - model and core, model
   * - ENOB, fine code (count alone)
     - >= 5.5 bit
     - 6.26 (5.42)
     - 6.21 (5.41)
     - 6.24 (5.43)
     - model, model
   * - test current, 30 samples, mean +- 3 sigma
     - 3.9 to 4.1 uA
     - 3.971 to 4.025
     - 3.972 to 4.028
     - 3.971 to 4.019
     - bias and integrator, testcurrent
   * - power at 7.5 uA
     - <= 130 uW
     - 95.8
     -
     -
     - core, power
   * - loop phase margin, packet fired / at rest
     - >= 60 deg
     - 76.1 / 76.5
     - 87.6 / 79.6
     - 68.9 / 70.4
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
     - 13.82 / 0.332 (slow), 14.38 / 0.115 (fast)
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
counter's power is 4.5 uW at the typical corner with the activity of a conversion at 7.5 uA,
simulated on its routed netlist (flow bench).

The same run holds the blocks' budgets at every corner:

.. list-table::
   :header-rows: 1
   :widths: 44 16 12 12 12

   * - figure (core blocks)
     - limit
     - tt
     - slow
     - fast
   * - packet charge at Tp against 0.8 Tp
     - <= 0.1 %
     - 0.003
     - 0.003
     - 0.007
   * - SUM's excursion during a packet
     - <= 100 mV
     - 54.1
     - 44.3
     - 61.6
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
     - 18.7
     - 19.4
     - 18.3
   * - test current leakage with TESTEN low
     - <= 5 nA
     - 0.06
     - 0.002
     - 4.03
   * - keep-alive into SUM
     - 10.8 to 30 nA
     - 20.9
     - 19.6
     - 22.5
   * - OTA offset, 30 samples, mean +- 3 sigma
     - -10 to 10 mV
     - -3.65 to 3.96
     -
     -

The packet's own figures, from ``signoff sim signoff/orcip.toml packet`` at each corner on
commit 7e05f53 (the same circuit as run A): the switches put 0.08, -1.34 and +1.51 fC into SUM
a packet at tt, slow and fast (plan: at most 2 fC), and the OTA's offset of 3.6 to 4.6 mV on
the top plates' 2.45 pF adds a fixed 9.4 to 10.0 fC a packet, which the trim takes out with
the gain. The packet draws 3.39, 2.64 and 4.62 uW from VDD at 7.5 uA (plan: at most 5 uW).

Fine code
=========

The count alone quantises each window to a whole pulse, with the residue carried. On a sine
that gives the ENOB of a first-order shaped quantiser, about 5.4 bits over the full band.
The enob row (5.5 bits, a stretch row) is met with a fine code: the pulse count n(t) is
interpolated linearly between pulses, and the fine code of a window is n at its end less n
at its start. The digital side must then give, for every window end, the CLK cycle of the
last FIRE pulse before it and of the first after it (a time stamp of 250 ns resolution,
counted in the CLK domain). The counter does not give them yet; the model bench computes the
fine code from the model's FIRE times rounded down to the CLK period.

Curves
======

Made by ``scripts/datasheet_plots.py`` (``make plots``) from ``signoff sim signoff/orcip.toml
model linearity --corner tt`` on commit 7e05f53, which gives the figures of run A at tt.

.. figure:: plots/transfer.png

   Code against input current on the model's slow ramp (64 windows a code), and the DNL of
   codes 1 to 62.

.. figure:: plots/rate.png

   Pulse rate of the whole core, as N = rate x 16 us, at nine input currents (extracted
   blocks, trim 8, linearity bench).

.. figure:: plots/packet.png

   FIRE, OUT and SUM through one packet at trim 8 with 7.5 uA in: the integrator and packet
   extracted, FIRE a bench pulse of the one-shot's width (the model bench's packet run).

.. figure:: plots/spectrum.png

   Spectrum of the fine code of a 1.02 kHz sine at -0.5 dBFS over 4096 windows (model,
   rectangular window, coherent). The noise rises with frequency: the residue carried from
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
own configuration of kind analog that ends in SIGNOFF PASS in run A: drc, lvs, extraction
(capacitance) and rows on the block alone, extracted. The bias block is simulated from its
schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 60

   * - block
     - size (um)
     - wiring
     - rows on the extracted block alone (tt / slow / fast, or 30 samples at tt)
   * - integrator
     - 125.9 x 116.4 (14651 um2)
     - 440 fF
     - GBW >= 27 MHz: 32.9 / 35.7 / 28.5 MHz
   * - comparator
     - 22.8 x 25.8 (587 um2)
     - 34 fF
     - delay <= 25 ns: 19.8 / 20.3 / 19.7 ns; 30 samples 18.6 to 21.1 ns; offset, mean +-
       3 sigma of 30 samples, -7.9 to 9.5 mV
   * - one-shot
     - 52.3 x 18.0 (941 um2)
     - 98 fF
     - Tp 110 to 170 ns: 136.2 / 136.7 / 134.9 ns; 30 samples Tp 130.4 to 144.4 ns, Trearm
       22.9 to 25.1 ns
   * - packet
     - 184.1 x 110.4 (20318 um2)
     - 749 fF
     - charge at code 8, 1.76 to 2.24 pC: 2.037 / 2.230 / 1.843 pC; 30 samples 2.0353 to
       2.0376 pC
   * - clamp
     - 35.3 x 13.2 (466 um2)
     - 63 fF
     - OUT's recovery towards SUM in a 15 ns gap >= 50 %: 99.96 / 67.6 / 99.97 %; TRIG delay
       <= 2.5 ns: 0.64 / 1.02 / 0.44 ns
   * - counter
     - 173.6 x 173.6 die
     - routed
     - 76 flip-flops and a latch, 8312 um2 of cells at 44 % utilisation; see the results

.. list-table::

   * - .. image:: layout/orcip_integrator.png
     - .. image:: layout/orcip_packet.png
   * - .. image:: layout/orcip_comparator.png
     - .. image:: layout/orcip_oneshot.png
   * - .. image:: layout/orcip_clamp.png
     - .. image:: flow/orcip_counter.png

Open items
==========

Every row of the specification is met in run A, and ``signoff/pending`` is empty. The fine
code that the enob row uses needs the pulse time stamps described above, which the counter
does not give yet. The bias block is not drawn.
