# Orcip

Orcip is a 6-bit current-input ADC for the biosensor readout of a medical instrument, built
on IHP SG13G2 with 1.2 V MOS devices and cap_cmim capacitors. It converts 0 to 8 uA with a
125 nA LSB at 62.5 kS/s, from 1.08 to 1.32 V and 0 to 85 C.

The converter is a charge-balanced integrate-and-fire neuron. The sensor current integrates
without pause on the 8 pF feedback capacitor of a Miller integrator, so the integrator output
ramps down. When it falls below the threshold VTH, a continuous-time comparator triggers a
one-shot, and the one-shot's pulse makes the packet block remove one 2 pC packet
(2 pF x VREF) from the summing node. The output steps back up by 0.25 V and nothing is reset.
The pulses in a window of 64 cycles of the 4 MHz clock are the code, and the residue left on
the membrane at a window end is carried into the next window.

A small current and one switch keep the loop in its band outside the normal range. A
keep-alive of about 20 nA from the bias block flows into SUM at every input, so that a zero
or slightly reversed sensor current still lets OUT ramp down and fire now and then, and the
first window after a step from zero reads right. An overload clamp joins OUT to SUM in the
rearm gap after any packet that ended with OUT still below VTH, so that an input above full
scale cannot leave charge on Cf to be counted later.

```
 sensor: Is || 1 MOhm || 2 pF, far end on VCM
   IIN = SUM ──[integrator: Miller OTA, Cf 8 pF SUM->OUT]──── OUT ──[comparator: OUT < VTH]──┐
     ▲ ITEST 4 uA (test mode)     ▲ packet -2 pC     ▲ clamp (rearm gap, overload only)      │
     ▲ IKEEP 20 nA                │                  └──────────[clamp: latch at FIRE's fall]◄┤
   [bias: PMOS cascode mirror     │                                      │ IN OR latch      │
    from IBIAS, 1 uA a block]   [packet: Cref 2 pF x VREF, 4-bit trim] ◄── FIRE ── [one-shot] ◄┘
                                                                             │
                     [counter: Gray count of FIRE, window 64 / 1024 CLK] → CODE, VALID, TEST_EN
```

## Results

The figures below come from the sign-off run of `bash .ci/run` on a fresh clone at commit
5a9f275 (2026-12-24), with the integrator, comparator, one-shot and packet simulated from
Magic's netlists of their drawn layouts (capacitance extracted, fingers merged), and the bias
block and the overload clamp from their schematics. The verdict of that run is
`SIGNOFF OPEN`: every row that has its bench is met, and the rest stand in
`signoff/pending`. The linearity, gain and start-up benches use shorter records than the
first cut (pulses 2 to 4, pulses 3 to 8, 30 us); on the waveforms of the full-length run at
commit 22e9eca, at every corner, the shorter records move inl, offset and every N by less
than 0.0002 LSB and leave the start-up figure at 0. Each cell gives the worst figure at that
corner.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| inl | <= 0.5 LSB | 0.035 | 0.033 | 0.041 | linearity |
| offset | <= 0.5 LSB | 0.219 | 0.206 | 0.272 | linearity |
| gain_error at 0 / 27 / 85 C | <= 1.5 LSB | 0.04 / 0.01 / 0.07 | 0.33 / 0.37 / 0.46 | 0.29 / 0.26 / 0.21 | gain |
| trim code chosen at 27 C (untrimmed N at 7.5 uA) | | 7 (58.82) | 3 (53.69) | 12 (65.07) | gain |
| test_current, mean +- 3 sigma of 30 samples | 3.9 to 4.1 uA | 3.971 to 4.025 | 3.972 to 4.028 | 3.971 to 4.019 | testcurrent |
| power at 7.5 uA | <= 130 uW | 95.0 | | | power |
| convert_tt, code of the second window at 4.0 uA | 31 to 33 | 32 | | | convert |
| convert, untrimmed | 26 to 38 | 32 | 29 | 34 | convert |
| stability, phase margin (packet fired / at rest) | >= 60 deg | 76.2 / 76.5 | 88.1 / 79.6 | 69.0 / 70.4 | stability |
| startup, settling after the supply ramp (0: settled before the ramp ended) | <= 10 us | 0 | 0 | 0 | startup |
| dnl, missing_codes, model_agreement, enob | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | logic, flow |

The offset now holds the keep-alive's 0.16 to 0.18 LSB. The project's own rows hold the
plan's block budgets at every corner in the same run:

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| packet_width, charge at Tp against 0.8 Tp, code 15 and the trim code | <= 0.1 % | 0.003 | 0.016 | 0.009 |
| packet_sum_step, SUM excursion, code 15 and the trim code | <= 100 mV | 55.3 | 45.2 | 63.1 |
| oneshot_tp | 110 to 170 ns | 136.2 | 136.7 | 134.9 |
| oneshot_trearm | 15 to 30 ns | 24.1 | 27.3 | 22.3 |
| oneshot_spacing | >= 125 ns | 160.4 | 164.0 | 157.2 |
| comparator_delay, 1 V/us ramp, loaded by the one-shot | <= 25 ns | 18.7 | 19.4 | 18.3 |
| itest_leakage, test mode off | <= 5 nA | 0.06 | 0.002 | 4.03 |
| keepalive | 10.8 to 30 nA | 20.9 | 19.6 | 22.5 |
| ota_offset, mean +- 3 sigma of 30 samples at tt | -10 to 10 mV | -3.65 to 3.96 | | |

Other figures of the same run: VCM moves by at most 3.8 mV in the convert bench; OUT spans
0.44 to 0.71 V while converting 4.0 uA; the loop crosses over at 19.0 to 35.9 MHz. The
packet bench's charge injected into SUM is 7 to 14 fC a packet, against the plan's 2 fC
(listed in `signoff/pending`): most of it is the OTA's offset of about 4 mV times Cref, a
fixed charge a packet that the trim takes out with the rest of the gain.

## Drawn blocks

The integrator, the comparator, the one-shot and the packet with its trim array are drawn,
each by a short KLayout script in `layout/` that places the kit's PCells one at a time and
draws its own wires. `make layout` writes `build/gds/CELL.gds` and the picture
`doc/layout/CELL.png` below. The bias block and the overload clamp are simulated from their
schematics. Each drawn block has its own configuration (`signoff/orcip_CELL.toml`, kind
analog) with drc, lvs and extraction (capacitance only) and rows on the block alone, on its
extracted netlist; `signoff/orcip.toml` simulates the extracted netlist of each of them.
`layout/rules.py` measures LU.b part by part and the wide-line spacings on every drawn block
in CI.

The blocks' own configurations all end in `SIGNOFF PASS` in the same CI run:

| block | area | wiring | rows on the extracted block alone (tt / slow / fast, or 30 samples at tt) |
|---|---|---|---|
| integrator | 14651 um2 | 440 fF | GBW >= 27 MHz: 32.9 / 35.7 / 28.5 MHz |
| comparator | 587 um2 | 34 fF | delay from its trip point <= 25 ns: 19.7 to 20.3 ns; 30 samples 18.6 to 21.1 ns; offset 3 sigma 9.5 mV (<= 15) |
| one-shot | 941 um2 | 98 fF | Tp 110 to 170 ns: 136.2 / 136.7 / 134.9 ns; 30 samples Tp 130.4 to 144.4 ns, Trearm 22.9 to 25.1 ns |
| packet | 22817 um2 | 770 fF | charge at code 8, 1.76 to 2.24 pC: 2.037 / 2.230 / 1.844 pC; 30 samples 2.0356 to 2.0384 pC |

The same rows on the schematics, from `signoff sim signoff/orcip_CELL.toml BENCH
--schematic` (and `signoff sim signoff/orcip.toml power --schematic` for the whole core) on
commit d5c2ea9, against the extracted figures of the CI run:

| figure | schematic tt / slow / fast | extracted tt / slow / fast |
|---|---|---|
| integrator GBW | 34.3 / 37.3 / 29.6 MHz | 32.9 / 35.7 / 28.5 MHz |
| comparator delay from its trip point | 14.7 / 14.9 / 14.8 ns | 19.8 / 20.3 / 19.7 ns |
| one-shot Tp | 127.6 / 126.4 / 126.7 ns | 136.2 / 136.7 / 134.9 ns |
| packet charge at code 8 | 2.000 / 2.192 / 1.807 pC | 2.037 / 2.230 / 1.844 pC |
| whole-core power at 7.5 uA, tt | 91.6 uW | 95.0 uW |

The one-shot's ramp capacitor is sized for its drawn wiring, so its schematic alone runs 8 %
short. The comparator's configuration also holds the planted layout fault: one finger of its input
pair with its gate drawn on INN (`tests/faults/comparator_gate_on_inn.patch`), which lvs
catches. The packet's charge at slow (2.230 pC, with wcs capacitors) is 0.5 % under the
row's top; Magic's extraction adds about 0.4 fF a unit between the plates.

| | |
|---|---|
| ![integrator](doc/layout/orcip_integrator.png) | ![packet](doc/layout/orcip_packet.png) |
| integrator (`layout/orcip_integrator.py`) | packet (`layout/orcip_packet.py`) |
| ![comparator](doc/layout/orcip_comparator.png) | ![one-shot](doc/layout/orcip_oneshot.png) |
| comparator (`layout/orcip_comparator.py`) | one-shot (`layout/orcip_oneshot.py`) |

Matching is drawn as the circuit needs it. The OTA's input pair is one row, P N N P with
mirrored halves and a dummy at each end, and its PMOS mirror is dummy, diode, output, output,
diode, dummy. Cf's eight units form a 2 x 4 array inside a ring of dummies. The 57 Cref units
stand in a 9 x 7 array with six inner dummies and a ring of 36 dummies: group 1 at the
centre, group 2 on either side of it, group 4 on the diagonals, group 8 symmetric about the
centre row and column, and each unit wired alike to its group. The comparator's pair is
A B B A between dummies, and the one-shot's two ramp capacitors stand side by side in the
same orientation over their current sources.

## Step, overload and crossings

The step and overload benches run the whole core with the counter in Icarus on the drawn
blocks' netlists, at each corner with a trim code of the gain search: 8 at tt, 3 at slow and
13 at fast (the search of the first cut; it now picks 7 and 12 at tt and fast, one 2 % step
away). The overload runs were made on 2026-12-24 on the tree of commit 22e9eca (the 16 uA
ones and the 12 uA one at tt before its fingers were merged, which leaves the circuit
unchanged), and the step runs with `make step` on commit 5a9f275. The counter takes the
count that its synchroniser held two clocks before the window end, so a window of pulses ends
0.5 us before its valid, and both benches change the input at that point, the start of a
counted window.

`make step` holds zero input with 5.4 nA drawn out of SUM, what the OTA's 3 sigma offset
(row ota_offset) draws over the sensor's 1 MOhm, with OUT starting at the top of its band,
and steps to 0.5 uA (4 LSB) at the start of the second window. The first full window after
the step must read within 1 LSB of the input.

| corner | OUT at the step | first pulse after the step | code of the first full window |
|---|---|---|---|
| tt (trim 8) | 0.769 V | 4.23 us | 3 |
| slow (trim 3) | 0.774 V | 4.75 us | 3 |
| fast (trim 13) | 0.753 V | 3.56 us | 4 |

Without the keep-alive OUT would rest at the OTA's upper rail, and the first pulse after the
step would need about 4 pC more: by the review's arithmetic (R16) the first window would read
about 2 LSB low.

`make overload` converts 4.0 uA, adds 8 or 12 uA (12 or 16 uA in all, 1.5 and 2 times full
scale) for the whole second window, and returns to 4.0 uA at the start of the third. The
overloaded window must read 63 and the next one 31 to 33.

| corner | 12 uA: overloaded window, next window | 16 uA: overloaded window, next window | lowest OUT in overload (16 uA) |
|---|---|---|---|
| tt (trim 8) | 63, 31 | 63, 32 | 0.396 V |
| slow (trim 3) | 63, 32 | 63, 32 | 0.394 V |
| fast (trim 13) | 63, 31 | 63, 32 | 0.374 V |

Before the clamp, the first window after 14 uA read 37 at tt and 36 at fast, with OUT at the
OTA's lower rail (-45 mV) and SUM up to 0.14 V above VCM at the return. With the clamp OUT
stays at 0.37 V or above and SUM within 22 mV of VCM through the overload, and the switch's
gate stays below 20 mV once the input is back in range and in the power bench at 7.5 uA.

`make crossings` runs each block's shortest bench at four crossings of process, supply,
temperature and passives; every row holds there, and `doc/crossings.rst` has the figures.
The lowest OUT seen anywhere is 0.41 V (packet bench at code 15, fast and at the crossings),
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
| inl | no: every packet takes the whole selected array, so unit mismatch scales every packet alike; INL comes from charge that depends on rate | none |
| offset | yes, through the OTA's offset over the sensor's 1 MOhm | ota_offset: 3 sigma of the offset, 30 samples at every corner |
| gain_error | hardly: the trim at 27 C takes out the array's value; unit mismatch over 50 units is about 0.03 % | packet's own charge_mismatch row, 30 samples |
| test_current | yes, the mirror units | test_current, 30 samples at every corner |
| power, stability, startup | no | none |
| convert | only through offset and gain, held by their rows | none |
| oneshot_tp, oneshot_trearm | yes, the ramp mirrors, thresholds and capacitors | tp_mismatch and trearm_mismatch in the one-shot's own configuration, 30 samples, extracted |
| comparator_delay | yes, through the pair's offset on a 1 V/us ramp; the delay from the trip point itself hardly moves | delay_mismatch and offset (3 sigma) in the comparator's own configuration, 30 samples, extracted |
| packet charge at code 8 | yes, the 50 units and the switches | charge_mismatch in the packet's own configuration, 30 samples, extracted |
| keepalive | yes, the two small PMOS against the reference units | none: its limits are far from its value |

The figures of those runs are in the tables above.


## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make convert   # the whole converter at typical, 4.0 uA, mid trim: prints the codes
make check     # what CI runs: the tests, the layout rules, then signoff run on every configuration
```

`make convert` takes about 9 minutes of one core. The CI run above took 17.5 minutes on 8
cores and 111 CPU-minutes in all (with three other simulations running beside it), as
`.ci/run` printed it. `bash .ci/run` installs the Python test runner and the klayout package, builds the
counter and the four layouts, calls `make check`, and prints the wall and CPU time of each
stage.

The project needs ngspice 45 with its Icarus Verilog bridge (ivlng), Icarus Verilog 13,
KLayout 0.30, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the
`signoff` command. `signoff` is the project's sign-off: it runs the benches at the corners of
`signoff/orcip.limits.toml`, holds every figure to the specification, and runs drc, lvs and
extraction on the drawn blocks. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. Until then the verdict is `SIGNOFF OPEN`, and every row not met or not built yet
stands in `signoff/pending` with its reason; CI prints that list.

Sweeps that CI does not run are make targets on `sweeps/orcip_sweeps.toml`, which includes
`signoff/orcip.toml` and adds their corners: `make crossings`, `make step`, `make overload`
and `make sweep-itest`.

## Blocks

| block | file | function |
|---|---|---|
| bias | `spice/orcip_bias.spice` | wide-swing cascoded PMOS mirror from the 1 uA IBIAS sink; 1 uA into each block's IB; 4.0 uA test current into SUM while TESTEN is high; about 20 nA of keep-alive into SUM always |
| integrator | `spice/orcip_integrator.spice` | two-stage Miller OTA with self-cascoded NMOS paths, Cf = 8 x 1 pF from SUM to FB |
| comparator | `spice/orcip_comparator.spice` | NMOS pair into a PMOS mirror, common-source stage, two inverters; OUT high while INP > INN |
| one-shot | `spice/orcip_oneshot.spice` | level-retriggered pulse of about 136 ns, rearmed after about 24 ns, both timed by IB mirrors on cap_cmim ramps |
| packet | `spice/orcip_packet.spice` | 42 + 15 trim units of 40 fF; top plates to SUM, bottom plates from VREF to VSS with a slowed edge finished by a late strong phase |
| clamp | `spice/orcip_clamp.spice` | latches the comparator at FIRE's fall; while set and FIRE is low, joins OUT to SUM and holds the one-shot's input high |
| core | `spice/orcip_core.spice` | the six blocks joined, with estimated loads on the routes between them |
| counter | `rtl/orcip_counter.sv` | 12-bit Gray count of FIRE, two-flop synchronisers, 64 / 1024-cycle window, code and valid; test_en follows the mode one clock after the window's valid |

The core's ports, in order: VDD VSS IBIAS VCM VRST VREF VTH IIN TESTEN TRIM0 TRIM1 TRIM2 TRIM3
FIRE OUT. The bias block's: VDD VSS IBIAS TESTEN IB_OTA IB_CMP IB_OS IB_PKT ITEST IKEEP; the
core joins ITEST and IKEEP to IIN. The trim code selects 42 + code units, so code 8 gives
2.00 pF and each step is 2 %.

The keep-alive adds 0.16 to 0.18 LSB of offset to every code, inside the offset row, and the
trim at 27 C takes its share of the gain. In test mode with no sensor current the code is
512 plus 2.5 to 2.9 counts of keep-alive.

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
| linearity | `benches/linearity.sp`, `scripts/rate_fit.py` | whole core at nine currents, pulse rate from pulses 2 to 7, least-squares line |
| gain | `scripts/gain_trim.py` | trim search at 27 C on the whole core at 7.5 uA, then N at the row's temperature |
| testcurrent | `benches/testcurrent.sp` | bias ITEST into the integrator, OUT held by a DC path across Cf; 30 mismatch samples |
| power | `benches/power.sp` | whole core at 7.5 uA, VDD and VREF power averaged over 5 us; the clamp's switch gate |
| stability | `benches/stability.sp` | loop gain by double injection between OUT and FB, packet fired and at rest |
| startup | `benches/startup.sp`, `scripts/startup_settle.py` | supply, references and bias ramp in 10 us; pulse period settling |
| packet | `benches/packet.sp` | integrator and packet at the rate of 7.5 uA, at code 15 and at the code that trims the packet to 2 pC: charge at Tp and 0.8 Tp, SUM and OUT excursions, injected charge |
| oneshot | `benches/oneshot.sp` | Tp, Trearm, free-running rate, power-up state |
| comparator | `benches/comparator.sp` | delay on a 1 V/us ramp, loaded by the one-shot |
| offset | `benches/offset.sp` | the OTA's input offset; 30 mismatch samples |
| itest_sweep | `benches/itest_sweep.sp` | test current against SUM from 0.40 to 0.70 V, its leakage when off, the keep-alive (`make sweep-itest`) |
| integrator_gbw | `benches/integrator_gbw.sp` | the integrator alone: GBW, phase margin and DC gain with its real loads |
| comparator_delay | `benches/comparator_delay.sp` | the comparator alone: trip point and delay from it; 30 mismatch samples |
| oneshot_timing | `benches/oneshot_timing.sp` | the one-shot alone: Tp, Trearm, spacing; 30 mismatch samples |
| packet_charge | `benches/packet_charge.sp` | the packet alone, SUM held: charge at code 8; 30 mismatch samples |
| step | `benches/step.sp` | zero input with a 3 sigma offset current out of SUM, then 0.5 uA from a window start (`make step`) |
| overload | `benches/overload.sp` | 4.0 uA, then 12 or 16 uA for a window, then 4.0 uA from a window start (`make overload`) |

## Documents

- `doc/design_review.rst`: the reviews of the plan, of the first cut and of the two changes
  since, their findings and the runs that cover them.
- `doc/crossings.rst`: each block's shortest bench at the crossings of the ranges.
- `doc/failures.rst`: design failures met so far, their causes and fixes.
