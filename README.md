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

```
 sensor: Is || 1 MOhm || 2 pF, far end on VCM
   IIN = SUM ──[integrator: Miller OTA, Cf 8 pF SUM->OUT]──── OUT ──[comparator: OUT < VTH]──┐
     ▲ ITEST 4 uA (test mode)     ▲ packet -2 pC                                              │
   [bias: PMOS cascode mirror      │                                                           │
    from IBIAS, 1 uA a block]   [packet: Cref 2 pF x VREF, 4-bit trim] ◄── FIRE ── [one-shot] ◄┘
                                                                             │
                     [counter: Gray count of FIRE, window 64 / 1024 CLK] → CODE, VALID, TEST_EN
```

## Results

The figures below come from the sign-off run of `bash .ci/run` on a fresh clone at commit
e5e039c (2026-12-24), on the transistor-level schematic of every block; no layout is drawn
yet. Each cell gives the worst figure at that corner. The verdict of that run is
`SIGNOFF OPEN`: every row that has its bench is met, and the rest stand in `signoff/pending`.

| row | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| inl | <= 0.5 LSB | 0.036 | 0.033 | 0.042 | linearity |
| offset | <= 0.5 LSB | 0.052 | 0.049 | 0.092 | linearity |
| gain_error at 0 / 27 / 85 C | <= 1.5 LSB | 0.24 / 0.28 / 0.36 | 0.56 / 0.51 / 0.41 | 0.17 / 0.14 / 0.10 | gain |
| trim code chosen at 27 C (untrimmed N at 7.5 uA) | | 8 (59.72) | 3 (54.48) | 13 (66.13) | gain |
| test_current, mean +- 3 sigma of 30 samples | 3.9 to 4.1 uA | 3.971 to 4.025 | 3.972 to 4.028 | 3.971 to 4.020 | testcurrent |
| power at 7.5 uA | <= 130 uW | 90.6 | | | power |
| convert_tt, code of the second window at 4.0 uA | 31 to 33 | 32 | | | convert |
| convert, untrimmed | 26 to 38 | 32 | 29 | 35 | convert |
| stability, phase margin (packet fired / at rest) | >= 60 deg | 80.7 / 75.2 | 88.1 / 78.3 | 73.7 / 69.3 | stability |
| startup, settling after the supply ramp (0: settled before the ramp ended) | <= 10 us | 0 | 0 | 0 | startup |
| dnl, missing_codes, model_agreement, enob | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | logic, flow |

The project's own rows hold the plan's block budgets at every corner:

| row | limit | worst | corner |
|---|---|---|---|
| packet_width, charge at Tp against 0.8 Tp | <= 0.1 % | 0.034 % | slow |
| packet_sum_step, SUM excursion | <= 100 mV | 84.3 mV | fast |
| oneshot_tp | 110 to 170 ns | 137.8 to 139.1 ns | slow, tt |
| oneshot_trearm | 15 to 30 ns | 18.4 to 22.2 ns | fast, slow |
| oneshot_spacing | >= 125 ns | 156.5 ns | fast |
| comparator_delay, 1 V/us ramp | <= 25 ns | 14.3 ns | slow |
| itest_leakage, test mode off | <= 5 nA | 4.03 nA | fast |

Other figures of the same run: VCM moves by at most 6.6 mV in the convert bench (fast); the
integrator's OUT spans 0.42 to 0.71 V while converting 4.0 uA; the crossover of the loop is
19.6 to 35.3 MHz; the IBIAS pin sits at 0.53 (slow), 0.70 (tt) and 0.90 V (fast). The largest
current out of VREF during the start-up ramp is 455 to 791 uA: packets begin at about 7.5 us,
before the ramp ends, and this is the recharge pulse of the bottom plates after a packet.
Before the first packet, from 0 to 5 us, VREF supplies 0.05 to 0.30 uA on average, which is
the bottom plates following the ramp.

## Getting started

Two commands do all the set-up on a fresh machine with the tools listed below:

```
make convert   # the whole converter at typical, 4.0 uA, mid trim: prints the codes
make check     # what CI runs: the tests, then signoff run on every configuration
```

`make convert` took 15 minutes of one core in the CI run (about 12 on an idle machine). `make check` took 31 minutes on 8 cores
in the run above. `bash .ci/run` installs the Python test runner, builds the counter and
calls `make check`.

The project needs ngspice 45 with its Icarus Verilog bridge (ivlng), Icarus Verilog 13, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the `signoff` command. `signoff` is the
project's sign-off: it runs the benches at the corners of `signoff/orcip.limits.toml` and
holds every figure to the specification. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Until then the verdict is `SIGNOFF OPEN`, and every row not met
or not built yet stands in `signoff/pending` with its reason; CI prints that list.

## Blocks

| block | file | function |
|---|---|---|
| bias | `spice/orcip_bias.spice` | wide-swing cascoded PMOS mirror from the 1 uA IBIAS sink; 1 uA into each block's IB; 4.0 uA test current into SUM while TESTEN is high |
| integrator | `spice/orcip_integrator.spice` | two-stage Miller OTA with self-cascoded NMOS paths, Cf = 8 x 1 pF from SUM to FB |
| comparator | `spice/orcip_comparator.spice` | NMOS pair into a PMOS mirror, common-source stage, two inverters; OUT high while INP > INN |
| one-shot | `spice/orcip_oneshot.spice` | level-retriggered pulse of about 138 ns, rearmed after about 20 ns, both timed by IB mirrors on cap_cmim ramps |
| packet | `spice/orcip_packet.spice` | 42 + 15 trim units of 40 fF; top plates to SUM, bottom plates from VREF to VSS with a slowed edge |
| core | `spice/orcip_core.spice` | the five blocks joined, with estimated wire loads |
| counter | `rtl/orcip_counter.sv` | 12-bit Gray count of FIRE, two-flop synchronisers, 64 / 1024-cycle window, code and valid |

The core's ports, in order: VDD VSS IBIAS VCM VRST VREF VTH IIN TESTEN TRIM0 TRIM1 TRIM2 TRIM3
FIRE OUT. The trim code selects 42 + code units, so code 8 gives 2.00 pF and each step is 2 %.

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
typical, 0.7 % at 100 MOhm. At power-on every
reference must follow VDD up and never exceed it.

## Benches

| bench | file | what it runs |
|---|---|---|
| convert | `benches/convert.sp` | whole core and the counter in Icarus (d_cosim), three windows at 4.0 uA |
| linearity | `benches/linearity.sp`, `scripts/rate_fit.py` | whole core at nine currents, pulse rate from pulses 2 to 7, least-squares line |
| gain | `scripts/gain_trim.py` | trim search at 27 C on the whole core at 7.5 uA, then N at the row's temperature |
| testcurrent | `benches/testcurrent.sp` | bias ITEST into the integrator, OUT held by a DC path across Cf; 30 mismatch samples |
| power | `benches/power.sp` | whole core at 7.5 uA, VDD and VREF power averaged over 5 us |
| stability | `benches/stability.sp` | loop gain by double injection between OUT and FB, packet fired and at rest |
| startup | `benches/startup.sp`, `scripts/startup_settle.py` | supply, references and bias ramp in 10 us; pulse period settling |
| packet | `benches/packet.sp` | integrator and packet at the rate of 7.5 uA: charge a packet at Tp and 0.8 Tp, SUM and OUT excursions |
| oneshot | `benches/oneshot.sp` | Tp, Trearm, free-running rate, power-up state |
| comparator | `benches/comparator.sp` | delay on a 1 V/us ramp |
| itest_sweep | `benches/itest_sweep.sp` | test current against SUM from 0.40 to 0.70 V, and its leakage when off (`make sweep-itest`) |

## Documents

- `doc/design_review.rst`: the review of the plan, its findings and the runs that cover them.
- `doc/failures.rst`: design failures met so far, their causes and fixes.
