* Orcip bias: cascoded PMOS mirror from the IBIAS sink, 1 uA to each block, switched 4 uA test current, 20 nA keep-alive
.subckt orcip_bias VDD VSS IBIAS TESTEN IB_OTA IB_CMP IB_OS IB_PKT ITEST IKEEP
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
* test cascode: four reference cascodes side by side; leaks 4 nA into SUM when off at the fast corner
xtc ITEST gtc st VDD sg13_lv_pmos w=16u l=0.5u ng=4

* test switch: pass VC while TESTEN is high, pull the cascode gate to VDD while low
xsi tenb TESTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsi2 tenb TESTEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsn gtc TESTEN VC VSS sg13_lv_nmos w=1u l=0.13u ng=1
xsp gtc tenb VC VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsu gtc TESTEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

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
xka1 ka IBIAS VDD VDD sg13_lv_pmos w=0.4u l=14u ng=1
xka2 IKEEP IBIAS ka VDD sg13_lv_pmos w=0.4u l=14u ng=1
.ends orcip_bias
