Orcip integrator alone: OTA gain-bandwidth with its real load, loop phase margin, DC gain

* GBW is the OTA's open-loop unity-gain frequency with its real load: the frequency at which
* |A| = |T / beta| first falls through 1. T is the loop gain by double injection (Middlebrook)
* at a break between OUT and FB, so OUT carries Cc, the comparator's gate and Cf in series with
* everything on SUM, as in the converter. beta = (v(SUM) - v(VCM)) / v(FB) is the feedback
* factor read in the voltage-injection run, with the OTA's input and VCM's own movement in it.
* A read directly as v(OUT) / (v(VCM) - v(SUM)) is not used above a few MHz: the injected
* current through Cf into the OTA's output impedance, and VCM pulled along by the sensor's
* 2 pF, make that ratio rise again above 20 MHz.
* crossover_mhz and phase_margin_deg are T's; dc_gain_db is |A| at 10 Hz.

vdd vdd 0 {vdd}
vss vss 0 0

xdut vdd vss ib vcm sum out fb orcip_integrator

* 1 uA into IB from the bias block, 1 GOhm beside the source
iib vdd ib 1u
rib vdd ib 1g

* VCM through 100 Ohm with 1 pF of pin capacitance
vcmref vcmref 0 {0.55 + 0}
rcm vcmref vcm 100
cpcm vcm vss 1p

* sensor with no signal current: 1 MOhm and 2 pF to VCM
rsensor sum vcm 1meg
csensor sum vcm 2p

* all of Cref on SUM (42 + 15 units of 40 fF), bottom plates on quiet nodes
xcref sum vss cparasitic c=2.28p

* comparator input gate on OUT (its INN device); a grounded source takes its whole Cgs
xcomp vdd out vss vss sg13_lv_nmos w=4u l=1u ng=2

* Cf is the only feedback, so the operating point comes from a bench-only resistor across
* it, four orders above Cf's impedance at crossover
rhold sum fb 10meg

* ishift into SUM moves OUT down by ishift x 10 MOhm, for the gain at the bottom of OUT's band
.param ishift=0
ishift vcm sum {ishift}

* break point: vprobe in series (FB = OUT + v), iprobe into FB
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.save v(out) v(fb) v(sum) v(vcm) i(vprobe)

.control
op
let out_op_v = v(out)
let sum_op_v = v(sum)
print out_op_v sum_op_v

* series voltage injection
alter vprobe acmag=1
ac dec 100 1 1g
let tv = -v(out)/v(fb)
let beta = (v(sum) - v(vcm))/v(fb)
set voltplot = $curplot

* shunt current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 1g
let ti = i(vprobe)/(1 - i(vprobe))

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let loop = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ota_db = db(loop/{$voltplot}.beta)
let beta_mag = mag({$voltplot}.beta)

* A missing crossing fails these measures and voids the run.
meas ac gbw_hz when ota_db=0 fall=1
meas ac crossover_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg at=crossover_hz
meas ac dc_gain find ota_db at=10
meas ac feedback_factor find beta_mag at=crossover_hz

let gbw_mhz = gbw_hz/1e6
let crossover_mhz = crossover_hz/1e6
let phase_margin_deg = 180 + loop_phase_deg
let dc_gain_db = dc_gain
print gbw_mhz
print phase_margin_deg
print crossover_mhz
print dc_gain_db
print feedback_factor
.endc
.end
