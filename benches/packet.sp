packet: effective charge, SUM step and sensor loss with the integrator at 7.5 uA

.param tp = 140n
.param per = {2e-12/7.5e-6}
.param tdel = 30n

vdd vdd 0 {vdd}
vpvdd vdd pvdd 0

* references
vvcm vcms 0 {0.55 + 0}
rvcm vcms vcm 100
vvrst vrsts 0 {0.55 + 0}
rvrst vrsts vrst 100
vvref vrefs 0 {1.0 + 0}
rvref vrefs vref 100

* one 1 uA into each IB
iibi vdd ibi 1u
ribi ibi 0 1g
iibp vdd ibp 1u
ribp ibp 0 1g

* sensor at 7.5 uA; the first run sets the packet period that balances it
isens vcm sum 7.5u
rsens sum vcm 1meg
csens sum vcm 2p

* FIRE: 50% width tp, 1 ns edges through 100 Ohm
vfire fires 0 pulse(0 {vdd} {tdel} 1n 1n {tp - 1n} {per})
rfire fires fire 100

* holds OUT near 0.5 V for the operating point, opens before the first packet
vhold hold 0 pwl(0 1 5n 1 6n 0)
shold out sum hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=6.67k roff=1e14

xint vdd 0 ibi vcm sum out out orcip_integrator
vpsum sum psum 0
xpkt pvdd 0 ibp fire vref vrst psum 0 0 0 vdd orcip_packet

.save v(sum) v(vcm) v(out) v(vdd) i(vpsum) i(vpvdd)

.control
* first run: the period at which 7.5 uA balances this packet, as the loop would set it
let per = 2e-12/7.5e-6
let t1 = 20e-9 + per
let t2 = t1 + 2*per
let tstop = t2 + 10e-9
tran 0.2n $&tstop
meas tran q0 integ i(vpsum) from=$&t1 to=$&t2
let per = q0/2/7.5e-6
alterparam per = $&per
reset

* packets 4 to 8 at Tp
let t1 = 20e-9 + 3*per
let t2 = t1 + 5*per
let tstop = t2 + 10e-9
tran 0.2n $&tstop
meas tran qa integ i(vpsum) from=$&t1 to=$&t2
let dsum = v(sum) - v(vcm)
meas tran smax max dsum from=$&t1 to=$&t2
meas tran smin min dsum from=$&t1 to=$&t2
meas tran opk max v(out) from=$&t1 to=$&t2
meas tran omin min v(out) from=$&t1 to=$&t2
meas tran qs integ dsum from=$&t1 to=$&t2
meas tran ivdd avg i(vpvdd) from=$&t1 to=$&t2
meas tran vdda avg v(vdd) from=$&t1 to=$&t2
set s_q = $&qa
set s_step = $&smax
set s_stepn = $&smin
set s_opk = $&opk
set s_olow = $&omin
set s_qsens = $&qs
set s_pwr = $&ivdd
set s_vdd = $&vdda

* the same packets at 0.8 Tp
alterparam tp = 112n
reset
tran 0.2n $&tstop
meas tran qb integ i(vpsum) from=$&t1 to=$&t2

let q_pc = $s_q/5*1e12
let q_short_pc = qb/5*1e12
let q_width_pct = abs(100*(q_pc - q_short_pc)/q_pc)
let sum_step_mv = 1e3*$s_step
if -$s_stepn > $s_step
  let sum_step_mv = -1e3*$s_stepn
end
let out_peak_v = $s_opk
let out_low_v = $s_olow
let q_sensor_fc = abs($s_qsens/5/1e6*1e15)
let pkt_power_uw = 1e6*$s_pwr*$s_vdd
let period_ns = per*1e9
print q_pc q_short_pc q_width_pct sum_step_mv out_peak_v out_low_v q_sensor_fc pkt_power_uw period_ns
.endc
.end
