Integrator loop gain by double injection between OUT and FB
xdut vdd 0 ib vcm sum out fb orcip_integrator

* supply and bias
vdd vdd 0 {vdd}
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

* comparator input gate on OUT, channel held on for the larger load
xcomp 0 out 0 0 sg13_lv_nmos w=2u l=0.5u

* Cf is the only feedback, so the operating point comes from a bench-only resistor
* across it. At 100 MOhm it is five orders above Cf's 1.2 kOhm at 16 MHz and leaves
* the loop gain untouched above a few kHz.
rhold sum fb 10meg

* break point: vprobe in series (FB = OUT + v), iprobe into FB
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
op
let out_op_v = v(out)
let sum_op_v = v(sum)
print out_op_v
print sum_op_v

* series voltage injection
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 1 1g
let tv = -v(out)/v(fb)
let ota = v(out)/(v(vcm) - v(sum))
set voltplot = $curplot

* shunt current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1 1g
let ti = i(vprobe)/(1 - i(vprobe))

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
let loop = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ota_db = db({$voltplot}.ota)

meas ac crossover_hz when loop_db=0 cross=last
meas ac phase_deg find loop_deg at=crossover_hz
meas ac dc_gain_db find loop_db at=10
meas ac ota_gain_db find ota_db at=10

let phase_margin_deg = 180 + phase_deg
let crossover_mhz = crossover_hz/1e6
print phase_margin_deg
print crossover_mhz
print dc_gain_db
print ota_gain_db
.endc
.end
