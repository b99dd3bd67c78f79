* orcip_packet: 2 pF reference packet with a 6-bit trim array of 0.5 % steps

* plain inverter
.subckt packet_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x n for mid-rail switching
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small logic
.ends packet_inv

* inverter that drives a switch gate of about 50 fF
.subckt packet_drv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ ~0.3 ns into 50 fF
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ ~0.3 ns into 50 fF
.ends packet_drv

* long-channel inverter behind a slow ramp
.subckt packet_slowinv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 $ long L keeps the crowbar near 5 uA
xn out in vss vss sg13_lv_nmos w=0.15u l=0.4u ng=1 $ long L keeps the crowbar near 5 uA
.ends packet_slowinv

.subckt packet_nand2 a b out vdd vss
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small logic
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small logic
xna out a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x for the series pair
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x for the series pair
.ends packet_nand2

.subckt packet_nor2 a b out vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x for the series pair
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x for the series pair
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small logic
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small logic
.ends packet_nor2

* Output falls at the mirrored 8 uA into ~20 fF (6 fF here, 11 fF of drawn wiring), rises at full strength.
.subckt packet_starve in out nb vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ fast rise
xn out in mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch above the current leg
xs mid nb vss vss sg13_lv_nmos w=8u l=1u ng=8 $ 8 uA from the 1 uA diode: the drawn node carries 11 fF of wiring
xc out vss cap_cmim w=2u l=2u $ ~6 fF: with the wiring about 1.5 ns to the next threshold
.ends packet_starve

* Delayed copy of IN, about 2 ns on each edge: the second ramp sees the other edge.
.subckt packet_delay in out nb vdd vss
xs1 in n1 nb vdd vss packet_starve
xi1 n1 n2 vdd vss packet_slowinv
xi2 n2 n3 vdd vss packet_inv
xs2 n3 n4 nb vdd vss packet_starve
xi3 n4 n5 vdd vss packet_slowinv
xi4 n5 out vdd vss packet_inv
.ends packet_delay

* Delayed copy of IN's rising edge, 50 to 70 ns drawn, low while it is high; it follows IN's falling
* edge within a few ns. The ramp runs from the 1 uA of IB, so the delay holds at every corner.
.subckt packet_late in outn nb vdd vss
xp n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ fast reset
xn n1 in mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ switch above the current leg
xs mid nb vss vss sg13_lv_nmos w=1u l=1u ng=1 $ 1 uA from the 1 uA diode
xc n1 vss cap_cmim w=6u l=6u $ 55 fF: with the drawn 24 fF of wiring and the gates, 50 to 70 ns to the weak inverter's threshold
xip n2 n1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak: the slow ramp passes mid-rail with about 1 uA of crowbar
xin n2 n1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak: the slow ramp passes mid-rail with about 1 uA of crowbar
xi2 n2 outn vdd vss packet_slowinv
.ends packet_late

.subckt orcip_packet VDD VSS IB FIRE VREF VRST SUM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5

* bias
xmb IB IB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ diode for the 1 uA into IB

* FIRE buffer and one delay
xif1 FIRE firen VDD VSS packet_inv
xif2 firen x VDD VSS packet_inv
xd1 x y IB VDD VSS packet_delay

* top plate on VRST while x and y are both low
xg1 x y rstpre VDD VSS packet_nor2
xg2 rstpre rstoff VDD VSS packet_drv
xg3 rstoff rston VDD VSS packet_drv

* top plate on SUM while x and y are both high (break before make)
xg4 x y sumpre VDD VSS packet_nand2
xg5 sumpre sumon VDD VSS packet_drv
xg6 sumon sumoff VDD VSS packet_drv

* TOP at 0.55 V: wide NMOS, PMOS wells on VRST to lose the body effect
xsrn TOP rston VRST VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ rest switch ~200 Ohm at tt
xsrp TOP rstoff VRST VRST sg13_lv_pmos w=30u l=0.13u ng=12 $ 1.5x n: nulls the charge left on TOP at turn-off
xssn TOP sumon SUM VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ SUM switch ~200 Ohm at tt, 1.3 kOhm at ss
xssp TOP sumoff SUM VRST sg13_lv_pmos w=19.2u l=0.13u ng=8 $ 0.96x n: 17u left -2.2 fC of switch charge in SUM at ss_cold_bcs; 19.2u, -1.5 to +1.5 fC at the 7 corners (benches/packet.sp, extracted)

* bottom-plate phase z: set by y, so that the fall starts as TOP goes on SUM; reset once rston is high, so that
* the recharge never lifts a floating TOP. Two NOR gates in place of a second starved delay: about 120 fC a
* packet less from VDD at fast (benches/packet.sp, extracted)
xg7 y z zb VDD VSS packet_nor2
xg8 rston zb z VDD VSS packet_nor2

* bottom-plate drive, swinging 0 to VREF so that the fall devices see Vgs = 1.0 V at every corner
xib1 z bn VDD VSS packet_inv
xib2 bn b VREF VSS packet_drv

* late phase: 50 to 70 ns into the slow fall (3 % of VREF left), strong devices finish it, so that the slow fall can be
* weak enough for the SUM step at code 63 and still settle within 0.8 Tp at ss
xl1 z latn IB VDD VSS packet_late
xl2 bn latn snap VDD VSS packet_nor2

* base group, 42 units, always selected
xpb botb b VREF VDD sg13_lv_pmos w=48u l=0.13u ng=24 $ 6x the first cut's 8u: the plates stay at VREF while the rest switch opens; q_switch_fc at fast 3.3 -> 1.1 fC, extracted
xnfb botb b VSS VSS sg13_lv_nmos w=0.4u l=0.6u ng=1 $ slow fall: 6.3 kOhm, 52 uA peak at tt; holds the SUM step at code 63
xnlb botb snap VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ late phase: ~2.5 kOhm, 5 ns on 42 units

* trim groups: NAND of b and TRIMk between VREF and VSS, every device scaled to the group's capacitance
* (0.25, 0.5, 1, 2, 4 and 8 units of 40 fF), so that each group falls with the base group
xpt0 bot0 b VREF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ recharge, 10 fF, as stiff as xpb a unit
xph0 bot0 TRIM0 VREF VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds an unselected group at VREF, as stiff as xpt0
xnf0 bot0 b sel0 VSS sg13_lv_nmos w=0.15u l=44u ng=1 $ slow fall, 1.06 MOhm for 10 fF, as 42 units on xnfb
xnl0 bot0 snap sel0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt0 sel0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ select switch, far below the fall device
xpt1 bot1 b VREF VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ recharge, 20 fF, as stiff as xpb a unit
xph1 bot1 TRIM1 VREF VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ holds an unselected group at VREF, as stiff as xpt1
xnf1 bot1 b sel1 VSS sg13_lv_nmos w=0.15u l=22u ng=1 $ slow fall, 528 kOhm for 20 fF
xnl1 bot1 snap sel1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt1 sel1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ select switch, far below the fall device
xpt2 bot2 b VREF VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ recharge, 1 unit, as stiff as xpb a unit
xph2 bot2 TRIM2 VREF VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ holds an unselected group at VREF, as stiff as xpt2
xnf2 bot2 b sel2 VSS sg13_lv_nmos w=0.15u l=11u ng=1 $ slow fall, 264 kOhm for 1 unit
xnl2 bot2 snap sel2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt2 sel2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpt3 bot3 b VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ recharge, 2 units, as stiff as xpb a unit
xph3 bot3 TRIM3 VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ holds an unselected group at VREF, as stiff as xpt3
xnf3 bot3 b sel3 VSS sg13_lv_nmos w=0.15u l=5.47u ng=1 $ slow fall, 132 kOhm for 2 units
xnl3 bot3 snap sel3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt3 sel3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpt4 bot4 b VREF VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 $ recharge, 4 units, as stiff as xpb a unit
xph4 bot4 TRIM4 VREF VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 $ holds an unselected group at VREF, as stiff as xpt4
xnf4 bot4 b sel4 VSS sg13_lv_nmos w=0.15u l=2.69u ng=1 $ slow fall, 66 kOhm for 4 units
xnl4 bot4 snap sel4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt4 sel4 TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpt5 bot5 b VREF VDD sg13_lv_pmos w=9u l=0.13u ng=6 $ recharge, 8 units, as stiff as xpb a unit
xph5 bot5 TRIM5 VREF VDD sg13_lv_pmos w=9u l=0.13u ng=6 $ holds an unselected group at VREF, as stiff as xpt5
xnf5 bot5 b sel5 VSS sg13_lv_nmos w=0.15u l=1.3u ng=1 $ slow fall, 33 kOhm for 8 units
xnl5 bot5 snap sel5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ late phase, through the select switch
xnt5 sel5 TRIM5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device

* reference units, one instance a unit for matching; typed out by scripts/packet_units.py. 40 fF units
* (5.11 um: 39.17 fF of area, 0.82 fF of edge) and, for the two lowest bits, 9.6 fF (2.48 um) and 19.8 fF
* (3.58 um) units in the array's slots. Drawn at 2.53 and 3.6 um (10.0 and 20.0 fF of MIM), they weighed
* 0.5235 % and 1.0165 % of code 32's charge on the extracted block against 0.5017 % a quarter unit of the
* 40 fF groups (packet_codes at tt): each small unit's bottom-plate wiring and switch junctions add about
* 0.45 and 0.27 fF that do not scale with its MIM, so the MIM is drawn smaller. At 2.47 and 3.575 um they
* weighed 0.5011 % and 1.0035 %, and the lone 40 fF unit of TRIM2 (2.0148 %) made the step from code 3 to 4
* the largest, 0.510 %; the sides now share that excess between the steps 0-1, 1-2 and 3-4. Small units rather than
* 40 fF units in series: a series pair or quad leaves a floating middle node with no DC path and its Metal5
* plate's own capacitance to the substrate, which shortens the series value by several % unseen; a small
* unit's different edge share moves its weight by a few % of 10 fF (about 0.4 fF, 0.02 % of the packet) and
* its 1 % um mismatch is 0.4 % of 10 fF, both far inside a step, and the trim is chosen per die anyway
xcb_01 TOP botb cap_cmim w=5.11u l=5.11u
xcb_02 TOP botb cap_cmim w=5.11u l=5.11u
xcb_03 TOP botb cap_cmim w=5.11u l=5.11u
xcb_04 TOP botb cap_cmim w=5.11u l=5.11u
xcb_05 TOP botb cap_cmim w=5.11u l=5.11u
xcb_06 TOP botb cap_cmim w=5.11u l=5.11u
xcb_07 TOP botb cap_cmim w=5.11u l=5.11u
xcb_08 TOP botb cap_cmim w=5.11u l=5.11u
xcb_09 TOP botb cap_cmim w=5.11u l=5.11u
xcb_10 TOP botb cap_cmim w=5.11u l=5.11u
xcb_11 TOP botb cap_cmim w=5.11u l=5.11u
xcb_12 TOP botb cap_cmim w=5.11u l=5.11u
xcb_13 TOP botb cap_cmim w=5.11u l=5.11u
xcb_14 TOP botb cap_cmim w=5.11u l=5.11u
xcb_15 TOP botb cap_cmim w=5.11u l=5.11u
xcb_16 TOP botb cap_cmim w=5.11u l=5.11u
xcb_17 TOP botb cap_cmim w=5.11u l=5.11u
xcb_18 TOP botb cap_cmim w=5.11u l=5.11u
xcb_19 TOP botb cap_cmim w=5.11u l=5.11u
xcb_20 TOP botb cap_cmim w=5.11u l=5.11u
xcb_21 TOP botb cap_cmim w=5.11u l=5.11u
xcb_22 TOP botb cap_cmim w=5.11u l=5.11u
xcb_23 TOP botb cap_cmim w=5.11u l=5.11u
xcb_24 TOP botb cap_cmim w=5.11u l=5.11u
xcb_25 TOP botb cap_cmim w=5.11u l=5.11u
xcb_26 TOP botb cap_cmim w=5.11u l=5.11u
xcb_27 TOP botb cap_cmim w=5.11u l=5.11u
xcb_28 TOP botb cap_cmim w=5.11u l=5.11u
xcb_29 TOP botb cap_cmim w=5.11u l=5.11u
xcb_30 TOP botb cap_cmim w=5.11u l=5.11u
xcb_31 TOP botb cap_cmim w=5.11u l=5.11u
xcb_32 TOP botb cap_cmim w=5.11u l=5.11u
xcb_33 TOP botb cap_cmim w=5.11u l=5.11u
xcb_34 TOP botb cap_cmim w=5.11u l=5.11u
xcb_35 TOP botb cap_cmim w=5.11u l=5.11u
xcb_36 TOP botb cap_cmim w=5.11u l=5.11u
xcb_37 TOP botb cap_cmim w=5.11u l=5.11u
xcb_38 TOP botb cap_cmim w=5.11u l=5.11u
xcb_39 TOP botb cap_cmim w=5.11u l=5.11u
xcb_40 TOP botb cap_cmim w=5.11u l=5.11u
xcb_41 TOP botb cap_cmim w=5.11u l=5.11u
xcb_42 TOP botb cap_cmim w=5.11u l=5.11u
xc0_1 TOP bot0 cap_cmim w=2.48u l=2.48u
xc1_1 TOP bot1 cap_cmim w=3.58u l=3.58u
xc2_1 TOP bot2 cap_cmim w=5.11u l=5.11u
xc3_1 TOP bot3 cap_cmim w=5.11u l=5.11u
xc3_2 TOP bot3 cap_cmim w=5.11u l=5.11u
xc4_1 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_2 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_3 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_4 TOP bot4 cap_cmim w=5.11u l=5.11u
xc5_1 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_2 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_3 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_4 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_5 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_6 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_7 TOP bot5 cap_cmim w=5.11u l=5.11u
xc5_8 TOP bot5 cap_cmim w=5.11u l=5.11u

.ends orcip_packet
