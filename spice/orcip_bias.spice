* Orcip bias: cascoded PMOS mirror from the IBIAS sink, 1 uA to each block, switched 4 uA test
* current, 20 nA keep-alive, gated in 8-bit mode by OUT against a divider from VREF
.subckt orcip_bias VDD VSS IBIAS TESTEN MODE8 VREF OUT IB_OTA IB_CMP IB_OS IB_PKT ITEST IKEEP
* reference: four 42 um2 units of 0.25 uA, gates on the pin (wide-swing cascode)
xr1 sr IBIAS VDD VDD sg13_lv_pmos w=3u l=14u ng=1
xr2 sr IBIAS VDD VDD sg13_lv_pmos w=3u l=14u ng=1
xr3 sr IBIAS VDD VDD sg13_lv_pmos w=3u l=14u ng=1
xr4 sr IBIAS VDD VDD sg13_lv_pmos w=3u l=14u ng=1
* reference cascode, weak inversion at 1 uA
xrc IBIAS VC sr VDD sg13_lv_pmos w=4u l=0.5u ng=1

* test current: four units of four 3 um fingers each, 4 x 4 x 0.25 uA = 4 uA
xt1 st IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xt2 st IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xt3 st IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xt4 st IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
* test cascode: four reference cascodes side by side; gate on VDD when off, where it still
* leaks 4 nA at the fast corner, so it no longer drives SUM directly
xtc tm gtc st VDD sg13_lv_pmos w=16u l=0.5u ng=4

* test switch: pass VC while TESTEN is high, pull the cascode gate to VDD while low
xsi tenb TESTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsi2 tenb TESTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn gtc TESTEN VC VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp gtc tenb VC VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsu gtc TESTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* output switch below the cascode, gate on VSS while on: W/L 62 passes 4 uA with tm at most
* 0.5 V at ss, 0 C, SUM 0.40 V, and a few mV above SUM from 0.55 V up. While off its gate is
* on VDD and tm is held low by xtd, so SUM is its source at Vgs = SUM - VDD: off by far more
* than the cascode was at Vgs = 0 (0.05 nA into SUM at fast, 85 C)
xto ITEST tenb tm VDD sg13_lv_pmos w=8u l=0.13u ng=2
* tm pull-down while off: a PMOS with its gate on TESTEN holds tm near its Vt (0.29 V at
* fast), far below VDD, and sinks the cascode's 4 nA. An NMOS from tenb took 3.3 nA of the test
* current at fast, 85 C at Vgs = 0; this one is off at Vgs = tm - VDD while on (< 1 pA)
xtd VSS TESTEN tm VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* block outputs: one 4-finger unit and one cascode each, 1 uA
xo1 so1 IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xoc1 IB_OTA VC so1 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xo2 so2 IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xoc2 IB_CMP VC so2 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xo3 so3 IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xoc3 IB_OS VC so3 VDD sg13_lv_pmos w=4u l=0.5u ng=1
xo4 so4 IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xoc4 IB_PKT VC so4 VDD sg13_lv_pmos w=4u l=0.5u ng=1

* cascode bias: 1 uA from an uncascoded unit into an NMOS diode, mirrored into a long PMOS diode
xa1 na IBIAS VDD VDD sg13_lv_pmos w=12u l=14u ng=4
xa2 na na VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xa3 VC na VSS VSS sg13_lv_nmos w=2u l=4u ng=1
* cascode gate diode: Vsg about 0.2 V above the cascodes' for the units' drain
xa4 VC VC VDD VDD sg13_lv_pmos w=1u l=12u ng=1

* keep-alive into SUM: a zero or reversed net input would rail OUT high, where nothing fires,
* and the first code after a step would read 2 LSB low. 20 nA outweighs the 3 sigma OTA offset
* over the sensor's 1 MOhm (5.4 nA), so the loop always fires and OUT stays in its band.
* Two 0.4 um x 14 um units in series on the reference gate: 1/15 of a 0.25 uA unit.
xka1 ka1 IBIAS VDD VDD sg13_lv_pmos w=0.4u l=14u ng=1
xka2 ka IBIAS ka1 VDD sg13_lv_pmos w=0.4u l=14u ng=1
* steering pair: to IKEEP while kong is low, else to VSS, so the source always runs.
* While dumped ka sits a PMOS Vsg above VSS, below SUM: SUM is then xkon's source at
* Vgs = SUM - VDD, and only its junction leaks into SUM (pA at 85 C)
xkon IKEEP kong ka VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
xkof VSS kofg ka VDD sg13_lv_pmos w=0.5u l=0.5u ng=1

* ---- 8-bit mode: the keep-alive only while OUT is above the gate ------------------------
* In normal running OUT peaks below 0.78 V (Cf at -10 % and the comparator's offset), so no
* keep-alive flows; a zero or reversed input lifts OUT to the gate, where the keep-alive
* parks it. In 6-bit mode (MODE8 low) the divider and the pair are off and the keep-alive
* always flows, as in the 6-bit plan (R16).
* gate reference: rhigh divider from VREF in 118 kOhm units (0.5 um x 40 um, 87 squares):
* 4 above the tap, 16 + 1 below, 2.49 MOhm, 0.40 uA from VREF in 8-bit mode only.
* Rising gate 17/21 x VREF = 0.810 V; while the keep-alive flows the last unit is shorted,
* 16/20 x VREF = 0.800 V: 10 mV of hysteresis, so the gate never chatters at OUT's slow ramp
xrgt VREF vg VSS rhigh w=1u l=320u
xrgb vg vh VSS rhigh w=1u l=1280u
xrgh vh vb VSS rhigh w=1u l=80u
* hysteresis switch: shorts xrgh while the keep-alive flows (a few kOhm against 118 kOhm)
xgh vh kofg vb VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* divider foot: open in 6-bit mode
xgf vb MODE8 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* comparator: NMOS pair, OUT against the tap, 0.25 uA tail from the cascode-bias diode,
* four 2 um x 4 um units in series (1/4 of xa2's 1 uA), cut by MODE8 in 6-bit mode.
* OUT's side is gate only: 4 um2, about 10 fF in weak inversion
xgt1 gt1 na VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xgt2 gt2 na gt1 VSS sg13_lv_nmos w=2u l=4u ng=1
xgt3 gt3 na gt2 VSS sg13_lv_nmos w=2u l=4u ng=1
xgt4 gtl na gt3 VSS sg13_lv_nmos w=2u l=4u ng=1
xgts gtail MODE8 gtl VSS sg13_lv_nmos w=1u l=0.5u ng=1
* pair: W/L 4 at 125 nA each, deep weak inversion, so the drains keep 60 mV of Vds at ss,
* 1.08 V, 0 C with the gates at 0.81 V; 3 sigma offset about 6 mV with the loads
xgp1 gx OUT gtail VSS sg13_lv_nmos w=8u l=2u ng=2
xgp2 gd vg gtail VSS sg13_lv_nmos w=8u l=2u ng=2
* mirror load, diode on the tap's side: gx falls while OUT is above the tap; W/L 8 for a
* low Vsg at 125 nA
xgl1 gd gd VDD VDD sg13_lv_pmos w=16u l=2u ng=4
xgl2 gx gd VDD VDD sg13_lv_pmos w=16u l=2u ng=4
* second stage: two load-sized PMOS against a 0.25 uA sink, gy high while OUT is above the tap
xgs gy gx VDD VDD sg13_lv_pmos w=32u l=2u ng=8
xgk1 gk1 na VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xgk2 gk2 na gk1 VSS sg13_lv_nmos w=2u l=4u ng=1
xgk3 gk3 na gk2 VSS sg13_lv_nmos w=2u l=4u ng=1
xgk4 gy na gk3 VSS sg13_lv_nmos w=2u l=4u ng=1

* steering logic: kong = NOR(not MODE8, gy) (xkon's gate, low = on), kofg = its inverse
xgi1 m8b MODE8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xgi2 m8b MODE8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgn1 gn1 m8b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xgn2 kong gy gn1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xgn3 kong m8b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgn4 kong gy VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xgi3 kofg kong VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xgi4 kofg kong VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends orcip_bias
