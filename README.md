# Orcip

Orcip is a current-input ADC for the biosensor readout of a medical instrument, built on IHP
SG13G2 with 1.2 V MOS devices and cap_cmim capacitors. In its 6-bit mode it converts 0 to
8 uA with a 125 nA LSB at 62.5 kS/s; in its 8-bit mode the same converter counts over a
window four times as long and gives 0 to 255 with a 31.25 nA LSB at 15.625 kS/s. It runs
from 1.08 to 1.32 V and 0 to 85 C.

The converter is a charge-balanced integrate-and-fire neuron. The sensor current integrates
without pause on the 8 pF feedback capacitor of a Miller integrator, so the integrator output
ramps down. When it falls below the threshold VTH, a continuous-time comparator triggers a
one-shot, and the one-shot's pulse makes the packet block remove one 2 pC packet
(2 pF x VREF) from the summing node. The output steps back up by 0.25 V and nothing is reset.
The pulses in a window of the 4 MHz clock are the code (64 cycles in 6-bit mode, 256 in
8-bit mode), and the residue left on the membrane at a window end is carried into the next
window. The mode only changes the counter's window and the keep-alive below; the analog
path, its trim and its pulse rate are the same in both.

A small current and one switch keep the loop in its band outside the normal range. A
keep-alive of about 20 nA from the bias block flows into SUM, so that a zero or slightly
reversed sensor current still lets OUT ramp down and fire now and then, and the first window
after a step from zero reads right. In 6-bit mode it flows at every input and adds 0.16 LSB
of offset. In 8-bit mode, where that would be 0.67 LSB8, it flows only while OUT is above its
normal band (a gate at about 0.81 V on OUT), so it adds nothing to a code in range. An
overload clamp joins OUT to SUM in the rearm gap after any packet that ended with OUT still
below VTH, so that an input above full scale cannot leave charge on Cf to be counted later.

```
 sensor: Is || 1 MOhm || 2 pF, far end on VCM
   IIN = SUM ──[integrator: Miller OTA, Cf 8 pF SUM->OUT]──── OUT ──[comparator: OUT < VTH]──┐
     ▲ ITEST 4 uA (test mode)     ▲ packet -2 pC     ▲ clamp (rearm gap, overload only)      │
     ▲ IKEEP 20 nA (8-bit mode:   │                  └──────────[clamp: latch at FIRE's fall]◄┤
     │  only with OUT > 0.81 V)   │                                      │ IN OR latch      │
   [bias: PMOS cascode mirror   [packet: Cref 2 pF x VREF, 6-bit trim] ◄── FIRE ── [one-shot] ◄┘
    from IBIAS, 1 uA a block]                                                │
      [counter: 14-bit Gray count of FIRE, window 64 / 256 / 1024 / 4096 CLK] → CODE, VALID,
                                                                      TEST_EN, MODE8_EN
```

| mode | MODE8, TEST | window (CLK) | code | LSB | rate | test code at 4 uA, no sensor |
|---|---|---|---|---|---|---|
| 6-bit | 0, 0 | 64 | 0 to 63 | 125 nA | 62.5 kS/s | |
| 6-bit test | 0, 1 | 1024 | 0 to 1023 | | | 512 and 2.5 to 2.9 counts of keep-alive |
| 8-bit | 1, 0 | 256 | 0 to 255 | 31.25 nA | 15.625 kS/s | |
| 8-bit test | 1, 1 | 4096 | 0 to 4095 | | | 2048 |

## Results

The figures below come from run B: `bash .ci/run` on a fresh clone of commit 9e8c140
(2026-12-25) with an empty HOME, which runs `signoff run` on every configuration in `signoff/`.
The integrator, comparator, one-shot, packet and overload clamp are simulated from Magic's
netlists of their drawn layouts (capacitance extracted, fingers merged) and the bias block
from its schematic. The model's rows use the parameters that the same run measured on those
extracted blocks. Each cell gives the worst figure at that corner. `signoff/orcip.toml` ends in `SIGNOFF PASS`, and `signoff/pending` holds two items, the packet's trim_step row and the packet switches' charge at fast (below).
`doc/datasheet.rst` has the pins, the operation and the curves.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| inl | <= 0.5 LSB | 0.035 | 0.033 | 0.042 | linearity |
| offset | <= 0.5 LSB | 0.219 | 0.206 | 0.241 | linearity |
| gain_error at 0 / 27 / 85 C | <= 1.5 LSB | 0.10 / 0.06 / 0.02 | 0.04 / 0.01 / 0.10 | 0.35 / 0.31 / 0.24 | gain |
| test_current, mean +- 3 sigma of 30 samples | 3.9 to 4.1 uA | 3.971 to 4.025 | 3.972 to 4.028 | 3.971 to 4.020 | testcurrent |
| dnl, model | <= 0.5 LSB | 0.017 | 0.017 | 0.017 | model |
| missing_codes, model | 0 | 0 | 0 | 0 | model |
| model_agreement, rate at 7.5 uA against the core | <= 1 % | 0.022 | 0.014 | 0.029 | model |
| enob (stretch), the counter's codes of the model's sine | >= 5.5 bit | 5.45 | 5.42 | 5.43 | model |
| power at 7.5 uA | <= 130 uW | 97.4 | | | power |
| convert_tt, code of the second window at 4.0 uA, mid trim | 31 to 33 | 32 | | | convert |
| convert, untrimmed (mid trim) | 26 to 38 | 32 | 29 | 34 | convert |
| stability, phase margin, packet fired and at rest | >= 60 deg | 75.8 to 76.2 | 79.3 to 87.5 | 68.6 to 70.1 | stability |
| startup, settling after the supply ramp (0: settled before the ramp ended) | <= 10 us | 0 | 0 | 0 | startup |
| logic_bench failures, logic_reset unknown outputs | 0, 0 | 0, 0 | | | logic |
| flow: setup / hold slack at slow, at fast | >= 0 ns | 13.83 / 0.321, 14.39 / 0.108 | | | flow |
| flow: route violations | 0 | 0 | | | flow |

The enob row is a stretch row and gates nothing; the count alone gives 5.4 bits (see the
model below). The fine code interpolated from the model's pulse times, a project figure and
not a row, gives 6.26, 6.29 and 6.22 bits at tt, slow and fast in the same run.

The 8-bit mode's rows are the project's own, in `signoff/orcip.toml`, from the same benches
as their 6-bit rows, in LSB8 (31.25 nA) with the same figure in 6-bit LSB beside it:

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| inl8 | <= 0.5 LSB8 | 0.141 | 0.134 | 0.166 | linearity |
| offset8 | <= 0.5 LSB8 | 0.220 | 0.209 | 0.263 | linearity |
| gain_error8 at 0 / 27 / 85 C | <= 1.5 LSB8 | 0.26 / 0.41 / 0.71 | 0.47 / 0.63 / 0.99 | 0.65 / 0.52 / 0.25 | gain |
| dnl8, model, 16 windows a code | <= 0.5 LSB8 | 0.064 | 0.064 | 0.064 | model |
| missing_codes8, model | 0 | 0 | 0 | 0 | model |

In 6-bit LSB the same figures are a quarter of these: the worst inl8 is 0.042 LSB, offset8 0.066 LSB, gain_error8 0.248 LSB and dnl8 0.016 LSB; the benches print both.

The other project rows hold the plan's block budgets, the model across the range and the
clamp at full scale, at every corner in the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| model_range, the model's rate against the core's at 0.5, 2 and 4 uA | <= 1 (0.5 % or 0.02 LSB) | 0.768 | 0.699 | 0.899 |
| clamp_open, the clamp switch's gate at 8.0 uA | <= 0.1 V | 0.025 | 0.019 | 0.033 |
| packet_width, charge at Tp against 0.8 Tp, code 63 and the trim code | <= 0.1 % | 0.003 | 0.017 | 0.010 |
| packet_sum_step, SUM excursion, code 63 and the trim code | <= 100 mV | 53.1 | 43.6 | 60.9 |
| oneshot_tp | 110 to 170 ns | 136.2 | 136.7 | 134.9 |
| oneshot_trearm | 15 to 30 ns | 24.1 | 27.3 | 22.3 |
| oneshot_spacing | >= 125 ns | 160.4 | 164.0 | 157.2 |
| comparator_delay, 1 V/us ramp, loaded as in the core | <= 25 ns | 18.8 | 19.5 | 18.4 |
| itest_leakage, test mode off | <= 2 nA | 0.0017 | 0.0002 | 0.0518 |
| keepalive, 6-bit mode | 10.8 to 30 nA | 20.9 | 19.6 | 22.5 |
| keepalive_switch_leakage, 8-bit mode, OUT in its band | <= 1 nA | 0.0004 | 0.0005 | 0.0025 |
| keepalive_gate, 8-bit mode, on OUT | 0.79 to 0.88 V | 0.810 | 0.810 | 0.810 |
| keepalive8, 8-bit mode, OUT above the gate | 10.8 to 30 nA | 20.9 | 19.6 | 22.5 |
| ota_offset, mean +- 3 sigma of 30 samples at tt | -10 to 10 mV | -3.65 to 3.96 | | |

The trim's own rows, on the packet alone (`signoff/orcip_packet.toml`, bench packet_codes):

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| trim_step, largest step between neighbouring codes, % of code 32's charge | <= 0.5 % | 0.5066 | 0.5090 | 0.5144 |
| trim_monotonic, smallest step | >= 0.25 % | 0.4786 | 0.4885 | 0.4582 |
| trim_range_low, code 0 against code 32 | <= -16 % | -16.055 | -16.063 | -16.046 |
| trim_range_high, code 63 against code 32 | >= 15 % | 15.582 | 15.573 | 15.596 |

trim_step is unmet and stands in `signoff/pending` with its three attempts (`doc/attempts`,
`doc/failures.rst`): with code 32 as the reference, code 0 lies 16 % or more below it over
32 steps, so the largest step is at least 0.5016 % and reaches 0.5 % only with every weight
exact. Half a step of 0.512 % leaves at most 0.256 % of gain after the trim, against the
0.625 % of gain_error8.

`make packet-injection` (benches/packet_injection.sp, the circuit of run B) gives the rest of
the packet's budgets at the trim code. Its switches put 0.70, -0.82 and +2.19 fC into SUM a
packet at tt, slow and fast, measured with VRST at SUM's rest level so that the OTA's offset
drops out; the plan allows 2 fC, so fast is 0.19 fC over (a fixed 0.1 % of the packet, which
the trim takes out with the gain), and it stands in `signoff/pending`. The offset of 3.6 to
4.6 mV on the top plates adds a fixed 9.6 to 10.2 fC a packet, which the trim takes out as
well.

`make packet-codes` runs the packet bench's budgets at each of the 64 trim codes: the
largest width error is 0.0034, 0.0184 and 0.0133 % (codes 1, 43 and 7) and the largest SUM
step 53.1, 43.6 and 60.9 mV (code 63) at tt, slow and fast, against 0.1 % and 100 mV. `make
packet-mismatch` runs the trim's bench on 30 mismatch samples of the packet at tt: the
smallest step stays at 0.455 % or more in every sample (trim_monotonic, 0.25 %), and the
largest runs from 0.505 to 0.541 % (trim_step, unmet as above). Both ran on the circuit of
run B (extracted); `make packet-codes` ran with the solver's abstol at 1e-10, which run B no longer sets.

### Model, logic and flow

`model/orcip_model.sv` is the core written on OUT in real numbers, one section a block:
dV_OUT/dt = -(I_in + I_off + I_keep + TESTEN x I_test) / Cf between the integrator's swing
limits, the comparator firing td_cmp after OUT falls below VTH, the one-shot's Tp and Trearm
with level retrigger, each packet adding Q_eff(trim) / Cf with a time constant tau, and the
overload clamp moving OUT towards SUM in the rearm gap after a packet that ended below VTH.
I_off holds every other current into SUM, measured on the membrane with the bias block,
packet and clamp on SUM as in the core: the test current's leakage when off, the gated
keep-alive's switch leakage and the membrane's own offset current. The model bench (`scripts/model_bench.py`) measures every
parameter at the corner it runs: Tp, Trearm and the one-shot's delay, the comparator's delay,
the test current, the keep-alive, its gate and its leakage from the bias block, I_off, Cf and
the swing from the membrane with no packets, the clamp's time constant from the clamp bench,
and Q_eff with the integrator, packet and sensor at the rate of 7.5 uA with a bench pulse of
that corner's Tp, at code 32. It chooses the trim on the model with the other codes' charges
from the design's law (0.84 + 0.005 code of code 32's), measures that code's Q_eff the same
way, runs the whole core at 7.5 uA with that trim, and then the model with the RTL counter in
Icarus: a ramp from 0 to 8 uA in each mode (64 windows a code
in 6-bit mode, 16 in 8-bit mode) for DNL and missing codes, and a 1.02 kHz sine at -0.5 dBFS
over 4096 windows for ENOB. The `model_range` bench runs the whole core and the model at 0.5,
2 and 4 uA at mid trim, from the same OUT level, and holds their rates together.

The enob row is taken from the counter's codes of the sine. They give 5.4 bits, the
first-order shaped quantisation of a residue carried from window to window, so the stretch
row (5.5 bits) is unmet and printed as such. The bench also prints `enob_fine_pulse_times`, a
project figure and not a row: a fine code that interpolates the pulse count between the
pulses around each window end, from the model's FIRE times rounded down to the CLK period. It
shows what the fine code can give once the counter hands out those pulse times, which it
does not do yet.

`benches/logic_tb.sv` checks the counter around the model every clock cycle against the
window rules, in both modes: codes at several currents, saturation at 63, 255, 1023 and 4095,
test and mode8 changed mid-window, at a window end and together, test mode with no sensor
current, reset mid-window in each mode, and the fastest retrigger in 8-bit test mode (125 ns
spacing, 8192 pulses in a window, 4095). `benches/reset_tb.sv` counts outputs that are X or Z
after a reset pulse with every input at a known level. `flow/` runs the kit's stock OpenROAD
flow on the counter with CLK at 4 MHz, FIRE as its own clock in an asynchronous group, slow
and fast corners and a 5 % derate (`scripts/flow_bench.py`). The flow bench reads every
section of the timing reports (slew, capacitance and fanout violators, unconstrained
endpoints, unannotated nets) and fails on any entry or on a missing section. The counter
clocks each register only where it can change: the upper Gray bits on the pulses that carry
into them, the synchronisers at the two edges before a window end, and the window's results
at its end. It draws 4.8 uW at the typical corner with the activity of a conversion at
7.5 uA, simulated on its routed netlist (run B). Its routed layout, from the flow bench's
run in run B:

![counter](doc/flow/orcip_counter.png)

### Planted faults

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy, and each
is caught in the run above.

| fault | caught by |
|---|---|
| `itest_three_units.patch`: one of the four test-current mirror units left out | test_current |
| `oneshot_rearm_cap_tenfold.patch`: the one-shot's rearm capacitor drawn ten times too large, in schematic and layout | missing_codes (the model's ramp loses its top codes) |
| `window_one_short.patch`: the counter's normal window one clock cycle short | logic_bench |
| `comparator_gate_on_inn.patch`: one finger of the comparator's pair with its gate on INN | lvs, in `signoff/orcip_comparator.toml` |

## Drawn blocks

The integrator, the comparator, the one-shot, the packet with its trim array and the overload
clamp are drawn, each by a short KLayout script in `layout/` that places the kit's PCells one
at a time and draws its own wires. `make layout` writes `build/gds/CELL.gds` and the picture
`doc/layout/CELL.png` below. The bias block is simulated from its schematic. Each drawn block
has its own configuration (`signoff/orcip_CELL.toml`, kind analog) with drc, lvs and
extraction (capacitance only) and rows on the block alone, on its extracted netlist;
`signoff/orcip.toml` simulates the extracted netlist of each of them. `layout/rules.py`
measures LU.b part by part and the wide-line spacings on every drawn block in CI.

The blocks' own configurations end in SIGNOFF PASS, except the packet's, which ends in SIGNOFF OPEN with its trim_step row pending, in run B:

| block | area | wiring | rows on the extracted block alone (tt / slow / fast, or 30 samples at tt) |
|---|---|---|---|
| integrator | 14651 um2 | 440 fF | GBW >= 27 MHz: 32.9 / 35.7 / 28.5 MHz |
| comparator | 587 um2 | 34 fF | delay from its trip point <= 25 ns: 19.8 / 20.3 / 19.7 ns; 30 samples 18.6 to 21.1 ns; offset, mean +- 3 sigma, -7.9 to 9.5 mV (within +-15) |
| one-shot | 941 um2 | 98 fF | Tp 110 to 170 ns: 136.2 / 136.7 / 134.9 ns; 30 samples Tp 130.4 to 144.4 ns, Trearm 22.9 to 25.1 ns |
| packet | 49491 um2 | 1148 fF | charge at code 32, 1.76 to 2.24 pC: 2.036 / 2.229 / 1.842 pC; 30 samples 2.0348 to 2.0366 pC; the trim's rows above |
| clamp | 466 um2 | 63 fF | OUT's recovery towards SUM in a 15 ns rearm gap >= 50 %: 99.96 / 67.6 / 99.97 %; TRIG after IN <= 2.5 ns: 0.64 / 1.02 / 0.44 ns |

The clamp's recovery row follows from the overload: if the switch takes back a share f of
OUT's distance below SUM in each gap, OUT's dip settles at 1/f times what one cycle leaves,
so f >= 1/2 bounds it to twice that. At slow the switch's 2.4 kOhm with Cf gives a 19 ns time
constant against the 15 ns shortest gap, hence 67.6 %.

The same rows on the schematics, from `signoff sim signoff/orcip_CELL.toml BENCH
--schematic` (and `signoff sim signoff/orcip.toml power --schematic` for the whole core) on
commit d5c2ea9, before the clamp, the 8-bit mode and the 6-bit trim array, against the
extracted figures of that commit's CI run (not run again since):

| figure | schematic tt / slow / fast | extracted tt / slow / fast |
|---|---|---|
| integrator GBW | 34.3 / 37.3 / 29.6 MHz | 32.9 / 35.7 / 28.5 MHz |
| comparator delay from its trip point | 14.7 / 14.9 / 14.8 ns | 19.8 / 20.3 / 19.7 ns |
| one-shot Tp | 127.6 / 126.4 / 126.7 ns | 136.2 / 136.7 / 134.9 ns |
| packet charge at code 8 | 2.000 / 2.192 / 1.807 pC | 2.037 / 2.230 / 1.844 pC |
| whole-core power at 7.5 uA, tt | 91.6 uW | 95.0 uW |

The clamp's rows on its schematic (`signoff sim signoff/orcip_clamp.toml clamp --schematic`
run while the clamp was drawn, before commit d74db5e) read 99.96 / 67.67 / 99.97 % and 0.35 / 0.56 / 0.24 ns.

The one-shot's ramp capacitor is sized for its drawn wiring, so its schematic alone runs 8 %
short. The comparator's configuration also holds the planted layout fault. The packet's charge
at slow (2.229 pC, with wcs capacitors) is under the row's top
by less than 0.5 %; Magic's extraction adds about 0.4 fF a unit between the plates.

| | |
|---|---|
| ![integrator](doc/layout/orcip_integrator.png) | ![packet](doc/layout/orcip_packet.png) |
| integrator (`layout/orcip_integrator.py`) | packet (`layout/orcip_packet.py`) |
| ![comparator](doc/layout/orcip_comparator.png) | ![one-shot](doc/layout/orcip_oneshot.png) |
| comparator (`layout/orcip_comparator.py`) | one-shot (`layout/orcip_oneshot.py`) |
| ![clamp](doc/layout/orcip_clamp.png) | |
| clamp (`layout/orcip_clamp.py`) | |

Matching is drawn as the circuit needs it. The OTA's input pair is one row, P N N P with
mirrored halves and a dummy at each end, and its PMOS mirror is dummy, diode, output, output,
diode, dummy. Cf's eight units form a 2 x 4 array inside a ring of dummies. The packet's 59 reference
units and 4 dummies stand in a 9 x 7 array inside a ring of 36 dummies: the trim groups of
1, 2, 4 and 8 units of 40 fF about the centre (1 at the centre, 2 on either side of it, 4 on
the diagonals, 8 symmetric about the centre row and column), the 10 fF and 20 fF units of the
two lowest bits in the middle row's end slots, 42 base units around them, and each unit wired
alike to its group. `layout/orcip_packet.py` places every device and draws every track from
tables written in the script, with TOP between VSS tracks and columns all the way to the
array; it reads no schematic and runs no router. The comparator's pair is
A B B A between dummies, and the one-shot's two ramp capacitors stand side by side in the
same orientation over their current sources. The clamp's switch has a column of its own
beside the logic, with SUM and OUT on two short buses to the edge.

## Step, 8-bit conversion, overload and crossings

The step, convert8 and overload benches run the whole core with the counter in Icarus on the
drawn blocks' netlists, at each corner with the trim code that the gain search picks there
(`sweeps/orcip_sweeps.toml`: 28 at tt, 11 at slow, 48 at fast). The counter takes the count
that its synchroniser sampled two clocks before the window end, so a window of pulses ends
0.5 us before its valid, and the benches change the input at that point, the start of a
counted window.

`make step` holds zero input with 5.4 nA drawn out of SUM, what the OTA's 3 sigma offset
(row ota_offset) draws over the sensor's 1 MOhm, and steps to 0.5 uA (4 LSB, 16 LSB8) at the
start of a counted window, in each mode at both MIM corners. In 6-bit mode OUT starts at the
top of its band and the keep-alive holds it there; in 8-bit mode the offset lifts OUT to the
keep-alive's gate, where it parks. The first full window after the step must read within
1 LSB of the input in 6-bit mode and within 1.5 LSB8 in 8-bit mode. Run on commit 774a2c7
(`make step`, extracted blocks; the packet's late ramp capacitor was then 7 um against 6 um
now, which moved the packet's charge at the trim code by 0.003 % at most in the packet bench):

| mode, corner | OUT at the step | first pulse after the step | code of the first full window |
|---|---|---|---|
| 6-bit, slow (trim 11) | 0.774 V | 4.75 us | 3 |
| 6-bit, fast (trim 48) | 0.762 V | 3.71 us | 4 |
| 8-bit, slow (trim 11) | 0.811 V | 5.59 us | 15 |
| 8-bit, fast (trim 48) | 0.807 V | 4.53 us | 15 |

Without the keep-alive OUT would rest at the OTA's upper rail, and the first pulse after the
step would need about 4 pC more: by the review's arithmetic (R16) the first window would read
about 2 LSB low.

`make convert8` converts 4.0 uA in 8-bit mode at tt with trim 28. The counter leaves reset in
a 6-bit window, MODE8 takes effect at its end, the first 8-bit window gives no code, and the
next two end at 144.5 and 208.5 us. Both read 128, in 8-bit mode (127 to 129 wanted), on
commit 774a2c7 as above.

`make overload` converts 4.0 uA, adds 8 or 12 uA (12 or 16 uA in all, 1.5 and 2 times full
scale) for the whole second window, and returns to 4.0 uA at the start of the third. The
overloaded window must read 63 and the next one 31 to 33. The table is from commit 7e05f53,
with the 4-bit trim array of that time and its trim codes (7, 3 and 12); it was not run again
on the 6-bit trim array.

| corner | 12 uA: overloaded window, next window | 16 uA: overloaded window, next window | lowest OUT in overload (16 uA) |
|---|---|---|---|
| tt (trim 7) | 63, 33 | 63, 32 | 0.407 V |
| slow (trim 3) | 63, 32 | 63, 32 | 0.393 V |
| fast (trim 12) | 63, 32 | 63, 32 | 0.394 V |

Before the clamp (commit 22e9eca and earlier), the first window after 14 uA read 37 at tt and
36 at fast, with OUT at the OTA's lower rail (-45 mV) and SUM up to 0.14 V above VCM at the
return. With the clamp OUT stays at 0.39 V or above and SUM within 19 mV of VCM through the
overload, and the switch's gate stays below 35 mV once the input is back in range.

`make crossings` runs each block's shortest bench at four crossings of process, supply,
temperature and passives. On commit 7e05f53, before the 8-bit mode and the 6-bit trim array,
every row held there, and `doc/crossings.rst` has the figures; it was not run again on the
present packet.
The lowest OUT seen in normal operation is 0.42 V (packet bench at code 15, fast and ff_hot_low_bcs),
below the plan's 0.45 V. The integrator was run there: with OUT held at 0.41 V its own bench
gives 70.8, 68.7 and 71.0 dB of gain, 32.7, 35.4 and 28.3 MHz of GBW and 68.1, 72.8 and
62.6 degrees of phase margin at tt, slow and fast (`signoff sim signoff/orcip_integrator.toml
integrator_gbw --at ishift=14n`, extracted), and the packet bench's charge at Tp and at 0.8
Tp agrees within 0.02 % in the same runs that dip to 0.41 V. The band that the design needs
is therefore 0.41 to 0.78 V.


## Mismatch

Mismatch bears on a row where two devices that should match set its figure. The mismatch
runs are fixed-seed runs of 30 samples with the kit's mismatch models.

| row | mismatch | run |
|---|---|---|
| inl, inl8 | no: every packet takes the whole selected array, so unit mismatch scales every packet alike; INL comes from charge that depends on rate | none |
| offset, offset8 | yes, through the OTA's offset over the sensor's 1 MOhm | ota_offset: 3 sigma of the offset, 30 samples at tt |
| gain_error, gain_error8 | hardly: the trim at 27 C takes out the array's value; unit mismatch over 50 units is about 0.03 % | packet's own charge_mismatch row, 30 samples at code 32 |
| trim_step, trim_monotonic | a little: a 10 fF unit's 1 % is 0.005 % of the packet, against 0.25 % between a step and trim_monotonic's bound; trim_step is unmet anyway (signoff/pending) | `make packet-mismatch`: 30 samples at tt, outside CI (above) |
| test_current | yes, the mirror units | test_current, 30 samples at every corner |
| power, stability, startup | no | none |
| convert | only through offset and gain, held by their rows | none |
| oneshot_tp, oneshot_trearm | yes, the ramp mirrors, thresholds and capacitors | tp_mismatch and trearm_mismatch in the one-shot's own configuration, 30 samples, extracted |
| comparator_delay | yes, through the pair's offset on a 1 V/us ramp; the delay from the trip point itself hardly moves | delay_mismatch and offset (3 sigma) in the comparator's own configuration, 30 samples, extracted |
| packet charge at code 8 | yes, the 50 units and the switches | charge_mismatch in the packet's own configuration, 30 samples, extracted |
| keepalive, keepalive8, keepalive_gate | yes, the small PMOS against the reference units, and the gate's divider and pair | none: their limits are far from their values |
| itest_leakage, keepalive_switch_leakage | no: leakage of switches that are off | none |
| dnl, missing_codes, dnl8, missing_codes8, model_agreement, model_range, enob | the model takes its parameters from the nominal blocks; DNL and missing codes come from the count, which mismatch does not reach beyond gain and offset | none |
| clamp rows, clamp_open | the switch's resistance and the gates' delays, far from their limits | none |

The figures of those runs are in the tables above.


## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make convert   # the whole converter at typical, 4.0 uA, mid trim: prints the codes
make check     # what CI runs: the tests, the layout rules, then signoff run on every configuration
```

`make convert` takes about 9 minutes of one core. `bash .ci/run` installs the Python packages
it uses, builds the counter and the five layouts, calls `make check`, and prints the wall and
CPU time of each stage. In run B, on a fresh clone with an empty HOME, it took 26 minutes
on 8 cores and 143 CPU-minutes in all, as it printed.

CI must stay within 150 CPU-minutes. The 8-bit mode's runs (the gain search in 8-bit mode,
the 8-bit ramp, model_range, clamp_open and the trim's own bench) took the whole run to about
206 CPU-minutes (`signoff run` of `signoff/orcip.toml` on commit 774a2c7: 187, and 19 for the
five blocks' own configurations), so the records below were shortened. Each was
checked against the runs named beside it, and no figure moved by more than a tenth of its
margin.

| record | before | now | runs that show it |
|---|---|---|---|
| gain and model benches: pulse rate of the whole core at 7.5 uA | pulses 3 to 8 from OUT = 0.7 V | pulses 2 to 3 from OUT = 0.6 V | over 82 whole-core runs of the gain bench at every corner and temperature (run A and three earlier `signoff sim` runs), the period from pulse 2 to 3 agreed with the mean from pulse 3 to 8 within 0.004 % (0.01 LSB8, against a tenth of gain_error8's smallest margin, 0.044 LSB8); at tt the gain rows moved by at most 0.005 LSB8 with both changes, and starting OUT at 0.6 V moved the model's dnl from 0.0325 to 0.0169 LSB (a tenth of its margin is 0.047) and model_agreement from 0.0234 to 0.0216 % |
| model bench: packet charge | codes 0, 1, 2, 4, 8, 16 and 32, each over 6 pulses | code 32 and the trim code, each over 4 pulses | OUT's step a period from pulses 2 to 4 agreed with that from 2 to 6 within 0.014 % at every corner (0.0002 % of the charge); at tt dnl 0.0322 to 0.0325 LSB, dnl8 0.0639 unchanged, model_agreement 0.0252 to 0.0234 % |
| linearity: pulse rate at nine currents | pulses 2 to 4 from OUT = 0.7 V | pulses 2 to 3 from OUT = 0.6 V | at every corner each point's rate from pulses 2 to 3 agreed with that from 2 to 4 within 0.001 %; at tt inl8 0.1406 to 0.1421 and offset8 0.2202 to 0.2219 LSB8 (tenths of their margins: 0.036 and 0.028) |
| startup | 30 us | 20 us | settling 0 us at tt in both; a settling later than 5 us after the ramp now fails the bench |
| packet bench | seven runs | five runs | the two runs of the switches' own charge, which hold no row, moved to `make packet-injection`; packet_width and packet_sum_step unchanged at tt |

The tt runs above are `signoff sim signoff/orcip.toml BENCH --corner tt` against run A
(`signoff run` on commit 774a2c7); the circuit between them differs only by the packet's late
ramp capacitor and the solver's options (abstol 1e-10 and higher iteration limits then; run B
keeps the iteration limits alone, `doc/failures.rst`).

The project needs ngspice 45 with its Icarus Verilog bridge (ivlng), Icarus Verilog 13,
KLayout 0.30, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts in `$FLOW_HOME`
(default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, and the
`signoff` command. `signoff` is the project's sign-off: it runs the benches at the corners of
`signoff/orcip.limits.toml`, holds every figure to the specification, and runs drc, lvs and
extraction on the drawn blocks. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. A row not met or not built stands in `signoff/pending` with its reason, which
turns the verdict into `SIGNOFF OPEN`; CI prints that list. It holds two items now (see the
results): the packet's trim_step row, 0.5144 % at fast against 0.5 %, and the packet switches'
charge into SUM, +2.19 fC a packet at fast against the plan's 2 fC.

Sweeps that CI does not run are make targets on `sweeps/orcip_sweeps.toml`, which includes
`signoff/orcip.toml` and adds their corners and benches: `make crossings`, `make step`,
`make convert8`, `make overload`, `make packet-codes`, `make packet-injection`, `make
sweep-itest` and `make noise` (the front end's input-referred noise from .noise, an
estimate). `make packet-mismatch` runs the packet's trim bench on 30 mismatch samples from
`sweeps/orcip_packet_sweeps.toml`. `make plots` draws the datasheet's curves from the last whole
sign-off run (`doc/plots`; it installs matplotlib).

## Blocks

| block | file | function |
|---|---|---|
| bias | `spice/orcip_bias.spice` | wide-swing cascoded PMOS mirror from the 1 uA IBIAS sink; 1 uA into each block's IB; 4.0 uA test current into SUM while TESTEN is high; about 20 nA of keep-alive into SUM, always in 6-bit mode and in 8-bit mode only while OUT is above a gate at 17/21 of VREF |
| integrator | `spice/orcip_integrator.spice` | two-stage Miller OTA with self-cascoded NMOS paths, Cf = 8 x 1 pF from SUM to FB |
| comparator | `spice/orcip_comparator.spice` | NMOS pair into a PMOS mirror, common-source stage, two inverters; OUT high while INP > INN |
| one-shot | `spice/orcip_oneshot.spice` | level-retriggered pulse of about 136 ns, rearmed after about 24 ns, both timed by IB mirrors on cap_cmim ramps |
| packet | `spice/orcip_packet.spice` | 42 units of 40 fF and a 6-bit trim (a 10 fF and a 20 fF unit, then 1, 2, 4 and 8 units of 40 fF); top plates to SUM, bottom plates from VREF to VSS with a slowed edge finished by a late strong phase |
| clamp | `spice/orcip_clamp.spice` | latches the comparator at FIRE's fall; while set and FIRE is low, joins OUT to SUM and holds the one-shot's input high |
| core | `spice/orcip_core.spice` | the six blocks joined, with estimated loads on the routes between them |
| counter | `rtl/orcip_counter.sv` | 14-bit Gray count of FIRE, two-flop synchronisers, 64 / 256 / 1024 / 4096-cycle window, 12-bit code and valid; test_en and mode8_en follow the modes one clock after the window's valid; each register clocked only where it can change |
| model | `model/orcip_model.sv` | the core in real numbers on OUT, one section a block, parameters from a file that the model bench writes |

The core's ports, in order: VDD VSS IBIAS VCM VRST VREF VTH IIN TESTEN MODE8 TRIM0 TRIM1
TRIM2 TRIM3 TRIM4 TRIM5 FIRE OUT. The bias block's: VDD VSS IBIAS TESTEN MODE8 VREF OUT IB_OTA
IB_CMP IB_OS IB_PKT ITEST IKEEP; the core joins ITEST and IKEEP to IIN. The trim code selects
168 + code units of 10 fF, so code 32 gives 2.00 pF and each step is 0.5 % of it, from -16 %
at code 0 to +15.5 % at code 63. The counter's ports:

| port | direction | function |
|---|---|---|
| clk | in | 4 MHz |
| rst_n | in | asynchronous reset, active low |
| test, mode8 | in | mode requests, synchronised and taken at a window end |
| fire | in | the one-shot's pulses, counted on their rising edges |
| code[11:0], valid | out | the last window's count, saturated at its mode's full code, valid for one cycle |
| test_en, mode8_en | out | the current window's modes, to the core's TESTEN and MODE8 |

In 6-bit mode the keep-alive adds 0.16 to 0.18 LSB of offset to every code, inside the offset
row, and the trim at 27 C takes its share of the gain. In 8-bit mode it is gated off in OUT's
band, and only its switch's leakage remains (row keepalive_switch_leakage).

## Bench conditions

| pin | condition |
|---|---|
| VDD | 1.2 V (tt), 1.08 V (slow), 1.32 V (fast) |
| VCM | 0.55 V through 100 Ohm, 1 pF pin capacitance |
| VRST | 0.55 V through 100 Ohm, 1 pF |
| VREF | 1.00 V through 100 Ohm, 1 pF |
| VTH | 0.50 V through 1 kOhm, 1 pF |
| IBIAS | 1 uA drawn out of the pin, 1 GOhm beside the source |
| IIN | sensor current source with 1 MOhm and 2 pF to VCM |
| CLK, RST_N, TEST | 1 ns edges through 100 Ohm; CLK at 4 MHz |

The bias source needs at least 1 GOhm of output resistance. The IBIAS pin sits at 0.53 V
(slow), 0.70 V (tt) and 0.90 V (fast) in the testcurrent bench, and the current lost in the
source resistance, Vpin / R, moves the test current by the same share: 0.07 % at 1 GOhm and
typical, 0.7 % at 100 MOhm. At power-on every reference must follow VDD up and never exceed
it.

## Benches

| bench | file | what it runs |
|---|---|---|
| convert | `benches/convert.sp` | whole core and the counter in Icarus (d_cosim), two windows at 4.0 uA |
| linearity | `benches/linearity.sp`, `scripts/rate_fit.py` | whole core at nine currents and at 7.5 uA in 8-bit mode, pulse rate from pulses 2 to 3 (the period from the second to the third rising edge of FIRE), least-squares line; the same rate in 6-bit and 8-bit LSB |
| gain | `scripts/gain_trim.py` | trim search at 27 C on the whole core at 7.5 uA in 8-bit mode (code 32, the computed code, its neighbour), then N8 and N at the row's temperature, pulse rate from pulses 2 to 3 |
| testcurrent | `benches/testcurrent.sp` | bias ITEST into the integrator, OUT held by a DC path across Cf; 30 mismatch samples |
| power | `benches/power.sp` | whole core at 7.5 uA, VDD and VREF power averaged over 5 us; the clamp's switch gate |
| stability | `benches/stability.sp` | loop gain by double injection between OUT and FB, packet fired and at rest |
| startup | `benches/startup.sp`, `scripts/startup_settle.py` | supply, references and bias ramp in 10 us, 20 us in all; pulse period settling (a settling later than 5 us after the ramp fails the bench) |
| packet | `benches/packet.sp` | integrator and packet at the rate of 7.5 uA, at code 63 (the largest fall current) and at the code that trims the packet to 2 pC: charge at Tp and 0.8 Tp, SUM and OUT excursions, VDD power |
| packet_injection | `benches/packet_injection.sp` | the same at the trim code: the switches' charge into SUM with VRST at SUM's rest level, and the offset's charge (`make packet-injection`) |
| packet_every_code | `benches/packet_every_code.sp` | the packet bench's width and SUM budgets at each of the 64 trim codes (`make packet-codes`) |
| model | `scripts/model_bench.py`, `benches/model_membrane.sp`, `benches/include/model_packets.spice`, `benches/model_tb.sv`, `scripts/model_figures.py` | the model's parameters from block benches, the whole core and the model at 7.5 uA (pulses 2 to 3), the model with the counter on a ramp in each mode (DNL, missing codes) and a sine (ENOB from the counter's codes) |
| logic | `scripts/logic_bench.py`, `benches/logic_tb.sv`, `benches/reset_tb.sv` | self-checking bench of the counter around the model; reset test |
| flow | `scripts/flow_bench.py`, `flow/` | the counter through the stock OpenROAD flow; slack at slow and fast, route violations, power at typical |
| clamp | `benches/clamp.sp` | the clamp alone: OUT's recovery towards SUM in a 15 ns gap, TRIG's delay |
| noise | `benches/noise.sp` | the front end's input-referred current noise from .noise (`make noise`) |
| oneshot | `benches/oneshot.sp` | Tp, Trearm, free-running rate, power-up state |
| comparator | `benches/comparator.sp` | delay on a 1 V/us ramp, loaded by the clamp and the one-shot as in the core |
| offset | `benches/offset.sp` | the OTA's input offset; 30 mismatch samples |
| itest_sweep | `benches/itest_sweep.sp` | test current against SUM from 0.40 to 0.70 V, its leakage when off, the keep-alive in 6-bit mode, and in 8-bit mode its switch's leakage, its gate on OUT and its current above the gate (`make sweep-itest` runs it at slow) |
| integrator_gbw | `benches/integrator_gbw.sp` | the integrator alone: GBW, phase margin and DC gain with its real loads |
| comparator_delay | `benches/comparator_delay.sp` | the comparator alone: trip point and delay from it; 30 mismatch samples |
| oneshot_timing | `benches/oneshot_timing.sp` | the one-shot alone: Tp, Trearm, spacing, delay; 30 mismatch samples |
| packet_charge | `benches/packet_charge.sp` | the packet alone, SUM held: charge at code 32; 30 mismatch samples |
| packet_codes | `benches/packet_codes.sp` | the packet alone, SUM held: charge at codes 0, 1, 2, 4, 8, 16, 32 and 63, each bit's weight, the largest and smallest step between neighbouring codes and the trim's reach |
| model_range | `scripts/model_bench.py range` | the model's rate against the whole core's at 0.5, 2 and 4 uA, pulses 1 to 3 from the same OUT start |
| clamp_open | `benches/clamp_open.sp` | whole core at 8 uA: the clamp switch's largest gate voltage |
| step | `benches/step.sp` | zero input with a 3 sigma offset current out of SUM, then 0.5 uA from a window start, 6-bit mode (`make step`) |
| step8 | `benches/step8.sp` | the same in 8-bit mode: zero input, then 0.5 uA from a window start, first full 8-bit window (`make step`) |
| convert8 | `benches/convert8.sp` | whole core and the counter in 8-bit mode at 4.0 uA, to the second valid window (`make convert8`) |
| overload | `benches/overload.sp` | 4.0 uA, then 12 or 16 uA for a window, then 4.0 uA from a window start (`make overload`) |

## Documents

- `doc/datasheet.rst`: pins, operation in both modes, test mode, results per corner, curves
  and noise.
- `doc/design_review.rst`: the reviews of the plan, of the first cut, of the changes since, of
  the built converter (R18 to R24) and of the 8-bit plan (R25 to R29), their findings and the
  runs that cover them.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the ranges.
- `doc/failures.rst`: design failures met so far, their causes and fixes.
- `doc/attempts/`: the three recorded attempts at the unmet trim_step row.
