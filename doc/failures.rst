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
