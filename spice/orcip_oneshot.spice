* Orcip one-shot: level-retriggered, Tp and Trearm from two ramps on IB mirrors
.subckt orcip_oneshot VDD VSS IB IN FIRE

* bias diode, 1 uA from the bias block; long for output resistance
xmb IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1

* pulse ramp: held at VDD while FIRE is low, sunk at 1 uA while high
* reset: pulls 230 fF to VDD within the rearm time
xmr1 ramp1 fire_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* sink 1 uA, one unit of the diode; its drain never leaves saturation, so no step reaches IB
xms1 ramp1 IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* ramp cap: about 140 ns at 1 uA over VDD/2, so the corners' cap and supply cancel; 11.75 um
* (209 fF) with the drawn ramp wiring (10 fF) centres Tp in 110 to 170 ns at the corners and
* at the crossings of supply, process and passives
xc1 ramp1 VSS cap_cmim w=11.75u l=11.75u

* pulse end: threshold near VDD/2; long and narrow for a small crowbar on the slow ramp
xm1p end1 ramp1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xm1n end1 ramp1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* squaring stage
xm2p rst_n end1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm2n rst_n end1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* rearm ramp: held at VSS while FIRE is high, charged at 2 uA while low
* PMOS mirror: this ramp idles at a rail, and its steps would kick IB through an NMOS sink
* feed for the PMOS diode, one unit
xmpf pbias IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* PMOS diode, long for output resistance
xmpd pbias pbias VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* source 2 uA: two repeated units of the PMOS diode
xms2a ramp2 pbias VDD VDD sg13_lv_pmos w=2u l=4u ng=1
xms2b ramp2 pbias VDD VDD sg13_lv_pmos w=2u l=4u ng=1
* reset: pulls 70 fF to VSS well within the pulse
xmr2 ramp2 fire_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* rearm cap: 20 ns at 2 uA to VDD/2
xc2 ramp2 VSS cap_cmim w=6.8u l=6.8u

* rearm detect: same threshold as the pulse end
xm3p arm_b ramp2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
xm3n arm_b ramp2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* squaring stage to armed
xm4p armed arm_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm4n armed arm_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* set while IN is high and armed
xset set_n IN armed VDD VSS oneshot_nand2

* set-reset latch; set wins, and the two never overlap
xlq q set_n qb VDD VSS oneshot_nand2
xlqb qb rst_n q VDD VSS oneshot_nand2

* buffers: fire_t for both ramp resets, FIRE for the packet and counter
xm6p fire_b q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm6n fire_b q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm7p fire_t fire_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm7n fire_t fire_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* output: drives the packet's first gate and the wire to the counter
xm8p FIRE fire_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xm8n FIRE fire_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends orcip_oneshot

.subckt oneshot_nand2 Y A B VDD VSS
* minimum logic; the stacked NMOS at twice the single-device width
xpa Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xpb Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xna Y A mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xnb mid B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends oneshot_nand2
