Design failures
===============

Each entry is a failure met while designing, its cause and the fix that was kept.

Counter counted every edge twice
--------------------------------
The first whole-converter run gave 32 for the second window at 4.0 uA, but the pulse train had
only 16 pulses in each window, and the windows were 8 us long. The counter's input bridges had
separate low and high thresholds (0.3 and 0.7 of VDD), so every real edge passed through the
unknown state, and Icarus took both 0 to X and X to 1 as rising edges, on the clock and on
fire alike. The bridges now have a single threshold at half of VDD
(``benches/include/counter.spice``).

Counter not reset when RST_N starts low
---------------------------------------
With RST_N held low from time zero, the fire-domain Gray counter stayed unknown in the
co-simulation, because the bridge delivers its first level without an event and the
asynchronous reset waits for a falling edge. The bench's RST_N now starts high and falls at
5 ns, as a reset pin does after power-up. The counter itself is unchanged.

Integrator gain short of 60 dB
------------------------------
Plain NMOS devices gave the OTA about 55 dB, because the kit's NMOS has an Early voltage of
only 1 to 2 V even at L = 4 um. Every NMOS current path in the integrator is now a
self-cascode (a long device under a wider one on the same gate), which needs no cascode bias.
The stability bench reads 71.6 dB of OTA gain at tt.

Integrator bias disturbed by each packet
----------------------------------------
Each output step coupled onto the IB node and left a 30 ns tail in the settling of OUT. A
0.94 pF cap_cmim on IB holds the bias still.

Stability bench operating point outside the band
------------------------------------------------
With a 100 MOhm hold resistor across Cf, the switched-off test-current PMOS leaks about 1.6 nA
into SUM at the fast corner, which pushed OUT to 0.38 V. The bench uses 10 MOhm, still four
orders of magnitude above Cf's impedance at crossover, and OUT sits at 0.53 to 0.55 V.

Time step too small on the reference pins
-----------------------------------------
The whole-core transients at 7.5 uA stopped with 'timestep too small' at VCM or VRST. Those
nodes held only junction and gate capacitance behind the 100 Ohm of their sources, a time
constant of picoseconds beside the packet's nanosecond edges. The benches now give each
reference pin 1 pF of pad and route capacitance to VSS, less than a bonded pin carries, and
the runs complete.

Gear integration stalls in the one-shot and the whole core
----------------------------------------------------------
With ``method=gear reltol=1e-4`` alone, the one-shot bench and the whole-core transients
stopped at random pulses with 'timestep too small' (at an IB node, at VCM, or with no cause
recorded), and the change of any size moved the failure elsewhere. Relaxing reltol to 1e-3 or
limiting the order did not help. A 1 TOhm shunt from every node (``rshunt=1e12``, set for all
simulations in ``signoff/orcip.toml``) got every bench through at all three corners. It adds
0.55 pA at SUM, about 4 ppm of an LSB. The count of a gain point moved by less than 0.1 %
between gear with the shunt and the trapezoidal rule.

A second pulse with no input
----------------------------
The linearity bench at 1.375 and 3.125 uA, and the start-up bench, showed an occasional
second FIRE pulse 157 ns after a normal one (Tp + Trearm), followed by a long gap, with the
comparator output and the one-shot's armed signal both low at that moment. The same deck
with steps limited to 1 ns, or with ``trtol=1``, gave one pulse, so the latch was flipped by
the integration step across the sharp armed edge, not by the circuit. The whole-core decks
now limit the step to 1 ns and every simulation runs with ``trtol=1``. The trapezoidal rule
made the same fault worse, with point-to-point ringing on the logic nodes, and is not used.

Comparator too slow once drawn
------------------------------
The first drawn comparator met every rule and matched its schematic, but its delay on the
1 V/us ramp was 29.8 to 31.6 ns against 25 ns (14 ns on the schematic). Every net that spans
more than one routing channel was joined by a Metal3 spine at the far left of the block, so
the tracks of the first stage's output (x) and of the second stage (y) ran the width of the
block: 12 and 20 fF on nodes that a 1 to 2 uA current swings. The spines now stand in the
middle of each net's pins, the wiring fell from 62 to 34 fF, and the extracted delay is 18.6
to 20.3 ns.

First code after a step from zero reads low
-------------------------------------------
With a zero or slightly reversed net input, as a 3 sigma OTA offset over the sensor's
1 MOhm gives, OUT ramps up to the OTA's rail, where the comparator never fires. After a step
to 0.5 uA, OUT first has to fall from the rail to VTH, about 4 pC or two packets, so the
first window read about 2 LSB low. The bias block now sources a keep-alive of about 20 nA
into SUM, more than the 5.4 nA that the 3 sigma offset draws, so the loop keeps firing at
zero input and OUT stays in its band. It adds about 0.17 LSB of offset.

Stored charge after an overload
-------------------------------
At 14 uA the loop removes at most its maximum pulse rate times 2 pC, about 8.8 uA, so OUT
falls to the OTA's lower rail (-45 mV at tt) and SUM rises 0.14 V above VCM. That charge,
about 5 pC, is still on Cf and the sensor when the input returns, and it is counted in the
next window: the first full window after the return to 4.0 uA reads 37 at tt instead of 31 to
33. A clamp that held OUT just below VTH would bound it, but a passive device cannot both
carry the 7 uA excess a little below VTH and leak less than a nanoampere at VTH - 0.05 V
during each packet's dip, because its current changes only tenfold per 85 mV. This is open.

Integrator bench read a rising crossing as GBW
----------------------------------------------
The first gain-bandwidth bench took the last 0 dB crossing of v(OUT) / (v(VCM) - v(SUM)) and
read 45 MHz. Above about 20 MHz the current through Cf into the OTA's output and VCM pulled
along by the sensor's 2 pF make that ratio rise back through 0 dB. The bench now divides the
loop gain by the measured feedback factor and takes the first falling crossing.

SUM could not leave the Cf array on TopMetal1
---------------------------------------------
The gaps in the dummy ring's top plates are 2.37 um wide, too narrow for a SUM strap at the
1.64 um TopMetal1 spacing. SUM crosses the bottom dummy on a short TopMetal2 strap.

One-shot ramp disturbed by its neighbours
-----------------------------------------
In the first track order the one-shot's IB ran beside the rearm ramp (3.8 fF), whose reset
at each pulse start kicked IB and starved the 1 uA ramp current: Tp rose from 139 to 151 ns
at tt and to 175.6 ns at ff, 1.32 V, 85 C with wcs passives. fire_t beside the same ramp
stretched Trearm by 3 ns. The ramps now have empty tracks beside them, IB and the PMOS mirror
gate run last in the channel, and the ramp capacitor is 11.75 um a side to take the 10 fF of
drawn ramp wiring.

One-shot bench stopped at an unloaded IB node
---------------------------------------------
With the smaller ramp capacitor, the one-shot bench stopped with 'timestep too small' at
the IB node during the power-up ramp, where the node had only device capacitance. The
benches give each one-shot IB the 15 fF of its route from the bias block, as the core does.

SUM step and settling could not both be met by the fall current
---------------------------------------------------------------
Lengthening only the base group's fall device traded the SUM step at code 15 against settling:
the step came under 100 mV only where the extracted slow corner settled 0.14 % short at 0.8
Tp. The packet now has a late phase: about 40 ns into the slow fall, a delay timed from IB
turns on strong pull-downs that finish it, so the slow edge can be weak. The step at code 15
is 48 to 76 mV and the width dependence at most 0.02 %.

Packet wiring slowed its delays and doubled its power
-----------------------------------------------------
In the first packet layout every net ran to a column at the far left and each gate's PMOS and
NMOS sat 30 um apart, which put 25 to 35 fF on each 6 fF delay node. FIRE to the bottom-plate
fall went from 3 to 18 ns, and the VDD current rose fourfold. The gates are now aligned and
placed in signal order, each net has its column near its terminals, and the delay mirror is
8 uA. The switches' interleaved finger stubs first gave 100 fF from TOP to SUM and VRST; the
sources and drains now join on a bar beside each device.

Drawn blocks and the kit's area and notch rules
-----------------------------------------------
The kit's one-cut via stacks and the narrow source and drain strips are under the minimum
metal areas (M1.d to M4.d, M2.d in the comparator), adjoining PCell implants left pSD gaps
of 0.14 um (pSD.b), and the ntap1's buried layer grew into necks under 1 um inside wide wells
(NBL.a). The scripts add metal landings, merge the implant of each PMOS run, and keep the
wells narrow around their ties.

Overload clamp with a filter lost retriggers
--------------------------------------------
The first overload clamp closed its switch when the comparator still asked for a packet some
10 ns after FIRE fell, through two slow inverters. Its review showed that at ss the filter
can outlast the rearm gap, and that the clamp can lift OUT above VTH before the one-shot
rearms, so a retrigger is lost and the count in overload falls below 63. The clamp now
latches the comparator's output at FIRE's fall, closes the switch for exactly the rearm gap,
and holds the one-shot's input high for that gap.

ENOB counted the bin at half the sample rate twice
--------------------------------------------------
The first ENOB script summed the power of every bin from 1 to N/2 alike. Its test with a
known noise (a square wave at half the sample rate beside a sine) read 3.0 dB less SINAD than
the signal's and noise's powers give: the bin at N/2 has no mirror image, so its power was
counted twice against the others. It now counts half.

Model bench stopped where the one-shot was slow
-----------------------------------------------
The model bench first took Tp and Trearm from the one-shot's full bench, whose free-running
rate needs six pulses within 1.2 us of its input held high. With the rearm capacitor ten
times too large (the planted fault) that measure failed, and the bench stopped before the
model could show the lost top codes. The model bench now uses the short timing bench
(`benches/oneshot_timing.sp`, which gained the input-to-FIRE delay), and the fault reads 11
missing codes at tt.

Model's level retrigger decided on a 1 fs margin
------------------------------------------------
The model chose between a fresh comparator crossing (td_cmp + td_os) and a level retrigger
(td_os) by comparing the time of its last update with the rearm time plus 1 fs. It now keeps
a flag of whether it waited for OUT to cross VTH after the rearm.

Q_eff of every trim code took four minutes a corner
---------------------------------------------------
The first model bench pulsed the integrator and packet at each of the 16 trim codes, 4 of
its 6.5 CPU-minutes at tt. The binary-weighted array adds: in that run at tt, the charge of
each code measured alone and Q(0) plus the sum of (Q(bit) - Q(0)) over its bits agree to
0.002 fC at code 3, 0.008 fC at code 7 and 0.02 fC at code 15, out of 2 pC. The bench now runs codes 0, 1, 2, 4 and 8 and adds the
rest; the whole bench takes 3.5 CPU-minutes a corner.

Counter's clock tree broke the fanout limit
--------------------------------------------
With clock buffers 100 um apart the flow's clock tree drove 16 leaf buffers from its root,
over the Liberty's fanout limit of 8, with no buffer level between them. At 50 um the root
drives 4 buffers, each driving 4.

Packet power over its budget at fast
------------------------------------
The drawn packet drew 5.07 uW at fast and 5.21 uW at ff, 1.32 V, 85 C with wcs passives,
against the plan's 5 uW. Split by group, about 60 % of it charged drawn wiring, and its
second starved delay cost about 120 fC a packet. The bottom-plate phase is now set by a NOR
latch from the first delay and reset by the rest switch's drive, and the recharge PMOS are six
times wider so that the plates stay at VREF while the rest switch opens: 4.61 and 4.73 uW, and
the switches' charge at fast fell from 3.3 to 1.1 fC.

Clamp's gate contacts outside the poly
--------------------------------------
The first clamp layout ended the switch's gate bar at the outer fingers' edges, where a
contact is wider than a finger (Cnt.g). The bar now runs 0.1 um past each end finger.

Packet bench counted offset charge as switch charge
---------------------------------------------------
The packet bench took the switches' charge as the charge beyond Cref x VREF less Cref times
SUM's rest offset. But all of TOP's capacitance (the unselected trim units and about 0.1 pF of
wiring) carries the offset, so 1 to 2.3 fC of offset stayed in the figure, and the two-point
extrapolation through VREF amplified the solver's error tenfold (0.35 fC at slow). The bench
now runs the trim code twice more with VRST at SUM's rest level, at a finer step, and takes the
switches' own charge from those runs. It then read -2.07 fC at slow, and the SUM switch's PMOS
went from 17 to 19.2 um: -1.5 to +1.5 fC at the three corners and the four crossings.

Counter's gated clocks and the timing tool
------------------------------------------
The first gated counter put its OR-type clock gates (clk OR NOT enable) behind registers that
their own enables depended on. OpenSTA broke the timing loops that made at arcs of its own
choosing, which left some enable paths untimed and, in one attempt, let a gated clock fall back
to the full clock rate in the power report. It also paired each OR gate's hold check with the
clock edge a period early, so that check passed by 250 ns whatever the delays. The window
counter was rebuilt so that no enable depends on a register behind its own gate, the fire
domain's gate keeps a latch, and the SDC moves each OR gate's hold check onto its own edge
and stops the flow if a gate is not found.

Counter power from propagated activity
--------------------------------------
The first power report propagated activity from the inputs, which gives a register's output
no activity and says nothing true of a gated clock. The flow bench now simulates the routed
netlist in Icarus for four windows at 7.5 uA, checks that each of their codes reads 60, and
reads every pin's activity from that run: 28.8 uW for the ungated counter, 4.5 uW gated.

Membrane bench held by the clamp's latch
----------------------------------------
With the overload clamp added to the model's membrane bench (``benches/model_membrane.sp``),
OUT moved 10 mV for 30 uA: the clamp's latch powered up in its overload state, and with FIRE
held low nothing cleared it, so its switch joined OUT to SUM for the whole run. In the core the
latch's TRIG output fires the one-shot once and the end of that packet clears it. The bench now
gives the clamp's own FIRE input one pulse at 1 ns while its comparator input is low; at tt it
then read Cf 8.04 pF and OUT's swing 0.0004 to 1.196 V.

Trim steps of the 6-bit packet array
------------------------------------
The 8-bit mode's trim array was first drawn with a 10 fF and a 20 fF unit (2.53 and 3.6 um of
MIM) for the two lowest bits. On the extracted packet (bench packet_codes at tt) they weighed
0.5235 % and 1.0165 % of code 32's charge, where a quarter of a 40 fF unit weighs 0.5017 %:
each small unit's bottom-plate wiring and switch junctions add about 0.45 and 0.27 fF that do
not scale with its MIM. Drawn at 2.47 and 3.575 um they weighed 0.5011 % and 1.0035 %, and the
lone 40 fF unit of TRIM2 (2.0148 %) then made the step from code 3 to 4 the largest, 0.510 %.
At 2.48 and 3.58 um the largest step reads 0.5053, 0.5090 and 0.5117 % at tt, slow and fast
(``signoff run signoff/orcip_packet.toml``, extracted): the small units' share moves about 2 %
across corners with their switches' junctions. With the late ramp capacitor made smaller
(below) the same units read 0.5066, 0.5090 and 0.5144 %.

The row trim_step (0.5 % or finer) cannot be met together with trim_range_low (code 0 at
least 16 % below code 32). Code 0 lies the weight of TRIM5 below code 32, and the 32 steps
from code 0 to code 32 add up to it, so the largest step is at least 16.05 / 32 = 0.5016 %
and reaches 0.5 % only with every weight exact. The row stands in signoff/pending with its
best figure. It bears little on the gain: half a step of 0.512 % leaves at most 0.256 % at
27 C, against the 0.625 % of the 8-bit gain row.

Time step too small in whole-core runs at slow and 0 C
------------------------------------------------------
With the packet's small units at 2.47 and 3.575 um, the gain bench's whole-core run at slow,
0 C, trim 11 stopped at 1.199 us, at the end of the fifth FIRE pulse, with "timestep too
small" at VCM. The same deck ran through with any one of abstol 1e-10, chgtol 1e-13, gmin
1e-11, the default trtol or a 0.5 ns step limit, and those runs' N8 agreed within 0.005
LSB8; with abstol alone N8 moved by 0.0002 LSB8. With the units at 2.48 and 3.58 um that deck
ran through, but the model_range bench's run at 4 uA, slow, 0 C stopped at its operating
point (timestep too small at the initial time point). Only raising the iteration limits
(itl1 and itl2 500, itl4 50) got it through. With abstol 1e-10 and those limits, the first
clean-clone CI run of the 8-bit mode then lost the convert bench at slow: timestep too small
30.07 us into the conversion, at the same time with trtol 1, 2 or 7. A chgtol of 2e-14, 3e-14
or 1e-13 (default 1e-14) got that deck through, reading 29 as before, but the next CI runs
lost the one-shot bench's power-up run at fast with chgtol 1e-13, and with 2e-14 the
model_range bench's core at 4 uA and tt fired once at 8 ns, from a start where OUT was still
0.1 V above VTH, which put its rate 18 % low. The runs without abstol had none of these
failures but the operating point above. signoff/orcip.toml now sets only the iteration
limits beside the project's earlier options; with them the convert bench at slow, the
one-shot bench and the model_range bench at every corner run through.

Packet width at slow after the redraw
-------------------------------------
The first whole run on the redrawn packet (run A, commit 774a2c7) missed packet_width at slow:
0.141 % at the trim code and 0.115 % at code 63, against 0.1 %, where the earlier layout read
0.003 %. A bench that probed the packet's own nets at code 0 showed the late phase firing 92.5
ns after FIRE at slow (78.8 at tt, 72.7 at fast), so its step settled through the loop only 20
ns before 0.8 Tp. The redraw's table-driven tracks carry the late ramp's node through four
channels, 24 fF of wiring against the 11 fF that the 75 fF ramp capacitor was sized for. The
capacitor is now 6 um square (55 fF), and the packet bench reads 0.0029, 0.0172 and 0.0055 %
at tt, slow and fast, with SUM's step unchanged (60.9 mV at fast).

Packet switch charge at fast after the redraw
---------------------------------------------
Before the 6-bit trim array the packet's switches put +1.51 fC into SUM a packet at fast. On
the redrawn packet (``make packet-injection``, with the 6 um late ramp capacitor) they put
0.70, -0.82 and +2.19 fC at tt, slow and fast, so fast is 0.19 fC over the plan's 2 fC. The
charge is a fixed 0.1 % of the packet at every rate, which the trim takes out with the gain,
so no row moves; its cause in the new layout has not been traced yet, and it stands in
signoff/pending.
