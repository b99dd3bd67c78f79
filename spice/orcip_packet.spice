* orcip_packet: 2 pF reference packet with a 4-bit trim array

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
xc n1 vss cap_cmim w=7u l=7u $ 75 fF, with ~11 fF of wiring: 50 to 70 ns to the weak inverter's threshold
xip n2 n1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ weak: the slow ramp passes mid-rail with about 1 uA of crowbar
xin n2 n1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 $ weak: the slow ramp passes mid-rail with about 1 uA of crowbar
xi2 n2 outn vdd vss packet_slowinv
.ends packet_late

.subckt orcip_packet VDD VSS IB FIRE VREF VRST SUM TRIM0 TRIM1 TRIM2 TRIM3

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
* weak enough for the SUM step at code 15 and still settle within 0.8 Tp at ss
xl1 z latn IB VDD VSS packet_late
xl2 bn latn snap VDD VSS packet_nor2

* base group, 42 units, always selected
xpd0 bot0 b VREF VDD sg13_lv_pmos w=48u l=0.13u ng=24 $ 6x the first cut's 8u: the plates stay at VREF while the rest switch opens; q_switch_fc at fast 3.3 -> 1.1 fC, extracted
xnd0 bot0 b VSS VSS sg13_lv_nmos w=0.4u l=0.6u ng=1 $ slow fall: 6.3 kOhm, 52 uA peak at tt; holds the SUM step at code 15
xns0 bot0 snap VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ late phase: ~2.5 kOhm, 5 ns on 42 units

* trim groups: NAND of b and TRIMk between VREF and VSS, fall device scaled to the group
xpd1 bot1 b VREF VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ recharge, 1 unit, as stiff as xpd0 a unit
xph1 bot1 TRIM0 VREF VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ holds an unselected group at VREF, as stiff as xpd1
xnd1 bot1 b t1 VSS sg13_lv_nmos w=0.15u l=11u ng=1 $ slow fall, 264 kOhm for 1 unit, as 42 x xnd0
xns1 bot1 snap t1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt1 t1 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpd2 bot2 b VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ recharge, 2 units, as stiff as xpd0 a unit
xph2 bot2 TRIM1 VREF VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ holds an unselected group at VREF, as stiff as xpd2
xnd2 bot2 b t2 VSS sg13_lv_nmos w=0.15u l=5.47u ng=1 $ slow fall, 132 kOhm for 2 units
xns2 bot2 snap t2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt2 t2 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpd3 bot3 b VREF VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 $ recharge, 4 units, as stiff as xpd0 a unit
xph3 bot3 TRIM2 VREF VDD sg13_lv_pmos w=4.5u l=0.13u ng=3 $ holds an unselected group at VREF, as stiff as xpd3
xnd3 bot3 b t3 VSS sg13_lv_nmos w=0.15u l=2.69u ng=1 $ slow fall, 66 kOhm for 4 units
xns3 bot3 snap t3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ late phase, through the select switch
xnt3 t3 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device
xpd4 bot4 b VREF VDD sg13_lv_pmos w=9u l=0.13u ng=6 $ recharge, 8 units, as stiff as xpd0 a unit
xph4 bot4 TRIM3 VREF VDD sg13_lv_pmos w=9u l=0.13u ng=6 $ holds an unselected group at VREF, as stiff as xpd4
xnd4 bot4 b t4 VSS sg13_lv_nmos w=0.15u l=1.3u ng=1 $ slow fall, 33 kOhm for 8 units
xns4 bot4 snap t4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ late phase, through the select switch
xnt4 t4 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ select switch, far below the fall device

* reference units, 40.0 fF each, one instance a unit for matching; typed out by scripts/packet_units.py
xc0_01 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_02 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_03 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_04 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_05 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_06 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_07 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_08 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_09 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_10 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_11 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_12 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_13 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_14 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_15 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_16 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_17 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_18 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_19 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_20 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_21 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_22 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_23 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_24 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_25 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_26 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_27 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_28 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_29 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_30 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_31 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_32 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_33 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_34 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_35 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_36 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_37 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_38 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_39 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_40 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_41 TOP bot0 cap_cmim w=5.11u l=5.11u
xc0_42 TOP bot0 cap_cmim w=5.11u l=5.11u
xc1_1 TOP bot1 cap_cmim w=5.11u l=5.11u
xc2_1 TOP bot2 cap_cmim w=5.11u l=5.11u
xc2_2 TOP bot2 cap_cmim w=5.11u l=5.11u
xc3_1 TOP bot3 cap_cmim w=5.11u l=5.11u
xc3_2 TOP bot3 cap_cmim w=5.11u l=5.11u
xc3_3 TOP bot3 cap_cmim w=5.11u l=5.11u
xc3_4 TOP bot3 cap_cmim w=5.11u l=5.11u
xc4_1 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_2 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_3 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_4 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_5 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_6 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_7 TOP bot4 cap_cmim w=5.11u l=5.11u
xc4_8 TOP bot4 cap_cmim w=5.11u l=5.11u

.ends orcip_packet
