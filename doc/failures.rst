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
