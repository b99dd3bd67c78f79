Integrator loop gain by double injection between OUT and FB, packet fired and at rest

* The packet at rest leaves less margin than the fired packet, because SUM then carries
* less capacitance and the loop crosses over higher. Two copies of the loop are measured
* in the same AC runs and every figure is printed for both, so the row takes the worse.

vdd vdd 0 {vdd}

* fired copy
xdut vdd 0 ib vcm sum out fb orcip_integrator
iib vdd ib 1u
rib ib 0 1g

* VCM reference, OTA input and sensor return
vcmref vcmref 0 {0.55 + 0}
rcm vcmref vcm 100

* sensor with no signal current
rsensor sum vcm 1meg
csensor sum vcm 2p

* fired packet: all of Cref (57 units of 40 fF) on SUM through the top-plate switch,
* bottom plates on VSS through the bottom switch
xrtop sum creftop 0 rppd w=1u l=5.5u
xcref creftop crefbot cap_cmim w=38.9u l=38.9u
xrbot crefbot 0 0 rppd w=1u l=11.3u

* test current source, off
xitest sum vdd vdd vdd sg13_lv_pmos w=12u l=1u ng=2

* comparator on OUT, threshold through 1 kOhm
xcomp vdd 0 ibc vth out cmp orcip_comparator
iibc vdd ibc 1u
ribc ibc 0 1g
vthref vthref 0 {0.5 + 0}
rth vthref vth 1k

* estimated wire loads on SUM, OUT and IB
xwsum sum 0 cparasitic c=60f
xwout out 0 cparasitic c=25f
xwib ib 0 cparasitic c=15f

* Cf is the only feedback, so the operating point comes from a bench-only resistor
* across it. At 10 MOhm it is four orders above Cf's 1 kOhm at crossover and leaves the
* loop gain untouched above a few kHz, while OUT moves only 11 times the OTA's offset.
rhold sum fb 10meg

* break point: vprobe in series (FB = OUT + v), iprobe into FB
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* copy at rest
xrest vdd 0 ib2 vcm2 sum2 out2 fb2 orcip_integrator
iib2 vdd ib2 1u
rib2 ib2 0 1g

vcmref2 vcmref2 0 {0.55 + 0}
rcm2 vcmref2 vcm2 100

rsensor2 sum2 vcm2 1meg
csensor2 sum2 vcm2 2p

* packet at rest: Cref's top plates on VRST, SUM sees the open top-plate switch
vrst2 vrstref2 0 {0.55 + 0}
rrst2 vrstref2 vrst2 100
xsw2 sum2 0 creftop2 0 sg13_lv_nmos w=8u l=0.13u
xrrest2 creftop2 vrst2 0 rppd w=1u l=5.5u
xcref2 creftop2 vref2 cap_cmim w=38.9u l=38.9u
vref2 vrefref2 0 {1.0 + 0}
rref2 vrefref2 vref2 100

xitest2 sum2 vdd vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xcomp2 vdd 0 ibc2 vth2 out2 cmp2 orcip_comparator
iibc2 vdd ibc2 1u
ribc2 ibc2 0 1g
vthref2 vthref2 0 {0.5 + 0}
rth2 vthref2 vth2 1k
xwsum2 sum2 0 cparasitic c=60f
xwout2 out2 0 cparasitic c=25f
xwib2 ib2 0 cparasitic c=15f
rhold2 sum2 fb2 10meg

vprobe2 fb2 out2 dc 0 ac 0
iprobe2 0 fb2 dc 0 ac 0

.control
op
let out_op_v = v(out)
print out_op_v
let out_op_v = v(out2)
print out_op_v

* series voltage injection
alter vprobe acmag=1
alter vprobe2 acmag=1
ac dec 50 1 1g
let tv = -v(out)/v(fb)
let tv2 = -v(out2)/v(fb2)
let ota = v(out)/(v(vcm) - v(sum))
set voltplot = $curplot

* shunt current injection
alter vprobe acmag=0
alter vprobe2 acmag=0
alter iprobe acmag=1
alter iprobe2 acmag=1
ac dec 50 1 1g
let ti = i(vprobe)/(1 - i(vprobe))
let ti2 = i(vprobe2)/(1 - i(vprobe2))

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let loop = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
let loop2 = ({$voltplot}.tv2*ti2 - 1)/({$voltplot}.tv2 + ti2 + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let loop2_db = db(loop2)
let loop2_deg = 180/pi*cph(loop2)
let ota_db = db({$voltplot}.ota)

* A missing crossover fails these measures and voids the run.
meas ac fired_crossover_hz when loop_db=0 cross=last
meas ac fired_phase_deg find loop_deg at=fired_crossover_hz
meas ac fired_gain_db find loop_db at=10
meas ac rest_crossover_hz when loop2_db=0 cross=last
meas ac rest_phase_deg find loop2_deg at=rest_crossover_hz
meas ac rest_gain_db find loop2_db at=10
meas ac ota_gain_db find ota_db at=10

* The loop's gain at 10 Hz is the OTA's less the 21 dB that rhold and the sensor's
* 1 MOhm divide away. The OTA's own gain is printed as ota_gain_db.
let phase_margin_deg = 180 + fired_phase_deg
let crossover_mhz = fired_crossover_hz/1e6
let dc_gain_db = fired_gain_db
print phase_margin_deg
print crossover_mhz
print dc_gain_db
let phase_margin_deg = 180 + rest_phase_deg
let crossover_mhz = rest_crossover_hz/1e6
let dc_gain_db = rest_gain_db
print phase_margin_deg
print crossover_mhz
print dc_gain_db
print ota_gain_db
.endc
.end
