Integrator loop gain by double injection between OUT and FB, packet fired and at rest

* The packet at rest leaves less margin than the fired packet, because SUM then carries
* less capacitance and the loop crosses over higher. Two copies of the loop are measured
* in the same AC runs and every figure is printed for both, so the row takes the worse.
* Each copy has the real bias block (test current off), packet (FIRE held high or low,
* mid trim) and comparator around the integrator.

vdd vdd 0 {vdd}
vss vss 0 0
vfired fired 0 {vdd}
vtrim5 trim5 0 {vdd}

* references through their source resistances, 1 pF on each pin
vcmref vcmref 0 {0.55 + 0}
vrstref vrstref 0 {0.55 + 0}
vrefref vrefref 0 {1.00 + 0}
vthref vthref 0 {0.50 + 0}

* fired copy
xbias vdd vss ibias vss vss vref out ib ibc ibo ibp sum sum orcip_bias
ibias ibias vss 1u
rbias ibias vss 1g
xdut vdd vss ib vcm sum out fb orcip_integrator
xpkt vdd vss ibp fired vref vrst sum vss vss vss vss vss trim5 orcip_packet
xcomp vdd vss ibc vth out cmp orcip_comparator
xlos ibo ibo vss vss sg13_lv_nmos w=2u l=4u ng=1
rcm vcmref vcm 100
rrst vrstref vrst 100
rref vrefref vref 100
rth vthref vth 1k
cpcm vcm vss 1p
cprst vrst vss 1p
cpref vref vss 1p
cpth vth vss 1p

* sensor with no signal current
rsensor sum vcm 1meg
csensor sum vcm 2p

* estimated wire loads on SUM, OUT and IB
xwsum sum vss cparasitic c=60f
xwout out vss cparasitic c=25f
xwib ib vss cparasitic c=15f

* Cf is the only feedback, so the operating point comes from a bench-only resistor
* across it. At 1 MOhm it is three orders above Cf's 1 kOhm at crossover and leaves the
* loop gain untouched above some tens of kHz. The keep-alive's 20 nA through it puts OUT
* 20 mV below SUM, and OUT moves twice the OTA's offset, so OUT stays in its band.
rhold sum fb 1meg

* break point: vprobe in series (FB = OUT + v), iprobe into FB
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

* copy at rest
xbias2 vdd vss ibias2 vss vss vref2 out2 ib2 ibc2 ibo2 ibp2 sum2 sum2 orcip_bias
ibias2 ibias2 vss 1u
rbias2 ibias2 vss 1g
xrest vdd vss ib2 vcm2 sum2 out2 fb2 orcip_integrator
xpkt2 vdd vss ibp2 vss vref2 vrst2 sum2 vss vss vss vss vss trim5 orcip_packet
xcomp2 vdd vss ibc2 vth2 out2 cmp2 orcip_comparator
xlos2 ibo2 ibo2 vss vss sg13_lv_nmos w=2u l=4u ng=1
rcm2 vcmref vcm2 100
rrst2 vrstref vrst2 100
rref2 vrefref vref2 100
rth2 vthref vth2 1k
cpcm2 vcm2 vss 1p
cprst2 vrst2 vss 1p
cpref2 vref2 vss 1p
cpth2 vth2 vss 1p
rsensor2 sum2 vcm2 1meg
csensor2 sum2 vcm2 2p
xwsum2 sum2 vss cparasitic c=60f
xwout2 out2 vss cparasitic c=25f
xwib2 ib2 vss cparasitic c=15f
rhold2 sum2 fb2 1meg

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

* The loop's gain at 10 Hz is the OTA's less the 6 dB that rhold and the sensor's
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
