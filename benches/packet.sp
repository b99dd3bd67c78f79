packet: effective charge, SUM step and sensor loss with the integrator at 7.5 uA

.param tp = 140n
.param per = {2e-12/7.5e-6}
.param tdel = 30n
.param npk = 8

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

* sensor at 7.5 uA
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
let per = 2e-12/7.5e-6
let t1 = 30e-9 - 10e-9 + 3*per
let t2 = t1 + 5*per
let tstop = 30e-9 + 8*per + 20e-9

tran 0.2n $&tstop
meas tran qa integ i(vpsum) from=$&t1 to=$&t2
meas tran ipa avg i(vpsum) from=$&t1 to=$&t2
let dsum = v(sum) - v(vcm)
meas tran smax max dsum from=$&t1 to=$&t2
meas tran smin min dsum from=$&t1 to=$&t2
meas tran opk max v(out) from=$&t1 to=$&t2
meas tran omin min v(out) from=$&t1 to=$&t2
meas tran qs integ dsum from=$&t1 to=$&t2
meas tran ivdd avg i(vpvdd) from=$&t1 to=$&t2
let q_pc = qa/5*1e12
let sum_step_mv = 1e3*smax
if -smin > smax
  let sum_step_mv = -1e3*smin
end
let out_peak_v = opk
let out_low_v = omin
let q_sensor_fc = abs(qs/5/1e6*1e15)
let pkt_power_uw = 1e6*ivdd*v(vdd)[0]
set s_q = $&q_pc
set s_step = $&sum_step_mv
set s_opk = $&out_peak_v
set s_olow = $&out_low_v
set s_qsens = $&q_sensor_fc
set s_pwr = $&pkt_power_uw

alterparam tp = 112n
reset
tran 0.2n $&tstop
meas tran qb integ i(vpsum) from=$&t1 to=$&t2
let q_short_pc = qb/5*1e12
let q_width_pct = abs(100*($s_q - q_short_pc)/$s_q)

echo q_pc = $s_q
print q_short_pc q_width_pct
echo sum_step_mv = $s_step
echo out_peak_v = $s_opk
echo out_low_v = $s_olow
echo q_sensor_fc = $s_qsens
echo pkt_power_uw = $s_pwr
.endc
.end
