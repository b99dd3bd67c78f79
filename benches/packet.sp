packet: charge, width dependence and SUM step with the integrator at 7.5 uA

* Five transient runs, each at the period that balances its packet against 7.5 uA, each
* measured over packets 3 to 5:
*   1    code 32, VRST 0.55 V: Q(code 32), and from it the code that trims this corner's packet
*        to 2 pC; the packet holds 168 + code quarter units (10 fF steps)
*   2, 3 code 63 (the largest fall current) at Tp and at 0.8 Tp
*   4, 5 the trim code at Tp and at 0.8 Tp; run 4 also gives SUM's rest level
* The switches' own charge into SUM comes from benches/packet_injection.sp (make
* packet-injection), which CI does not run. Figures (charges are a packet):
*   q32_pc, trim_code        run 1's charge, and the code that it asks for
*   q_pc_c63, q_pc_trim      charge at Tp, code 63 and the trim code (runs 2 and 4)
*   q_width_pct(_c63, _trim) |Q(Tp) - Q(0.8 Tp)| / Q(Tp) in %; q_width_pct is the larger (row packet_width)
*   sum_step_mv(_c63, _trim) largest |V(SUM) - V(VCM)| while packets are taken; sum_step_mv is the larger
*                            (row packet_sum_step)
*   out_low_v(_c63, _trim), out_peak_v   OUT's lowest and highest levels
*   q_sensor_fc              charge lost through the sensor's 1 MOhm while SUM moves
*   pkt_power_uw             power from VDD (the packet's VDD pin), average over the packets
*   sum_rest_mv              V(SUM) - V(VRST) at rest in run 4, over the 10 ns before a FIRE edge:
*                            the integrator's offset as TOP sees it
* Positive charge flows out of SUM into the packet.

.param tp = 140n
.param per = {2e-12/7.5e-6}
.param tdel = 30n
.param vref = 1.0
.param vrst = 0.55
.param tb0 = 0
.param tb1 = 0
.param tb2 = 0
.param tb3 = 0
.param tb4 = 0
.param tb5 = 1

vdd vdd 0 {vdd}
vpvdd vdd pvdd 0

* references
vvcm vcms 0 {0.55 + 0}
rvcm vcms vcm 100
vvrst vrsts 0 {vrst}
rvrst vrsts vrst 100
vvref vrefs 0 {vref}
rvref vrefs vref 100

* trim code, one bit a pin
vt0 trim0 0 {vdd*tb0}
vt1 trim1 0 {vdd*tb1}
vt2 trim2 0 {vdd*tb2}
vt3 trim3 0 {vdd*tb3}
vt4 trim4 0 {vdd*tb4}
vt5 trim5 0 {vdd*tb5}

* one 1 uA into each IB
iibi vdd ibi 1u
ribi ibi 0 1g
iibp vdd ibp 1u
ribp ibp 0 1g

* sensor at 7.5 uA; the period follows the packet so that the loop is balanced
isens vcm sum 7.5u
rsens sum vcm 1meg
csens sum vcm 2p

* FIRE: width tp, 1 ns edges through 100 Ohm
vfire fires 0 pulse(0 {vdd} {tdel} 1n 1n {tp - 1n} {per})
rfire fires fire 100

* holds OUT near 0.5 V for the operating point, opens before the first packet
vhold hold 0 pwl(0 1 5n 1 6n 0)
shold out sum hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=6.67k roff=1e14

xint vdd 0 ibi vcm sum out out orcip_integrator
vpsum sum psum 0
xpkt pvdd 0 ibp fire vref vrst psum trim0 trim1 trim2 trim3 trim4 trim5 orcip_packet

.save v(sum) v(vcm) v(vrst) v(out) v(vdd) i(vpsum) i(vpvdd)

.control
* Vectors made before the first analysis live in the constants plot and are seen by every run.
let per = 2e-12/7.5e-6
let t1 = 20e-9 + per
let t2 = t1 + 2*per
let tstop = t2 + 10e-9
let q32_pc = 0
let trim_code = 0
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let codes = vector(2)
let qt = vector(2)
let qw = vector(2)
let step = vector(2)
let olow = vector(2)
let opeak = vector(2)
let qsens = vector(2)
let pwr = vector(2)
let rest = vector(2)
let c_ref_pf = 0
let q_inject_fc = 0
let sum_rest_mv = 0
let vrst_null = 0.55
let q_null_pc = 0
let sum_rest_null_mv = 0
let q_switch_fc = 0
let q_offset_fc = 0

* Q(code 32) from packets 2 and 3 at the period of 2 pC, and the code it asks for
tran 0.2n $&tstop
meas tran q0 integ i(vpsum) from=$&t1 to=$&t2
let q32_pc = q0/2*1e12
let trim_code = floor(200*2/q32_pc - 168 + 0.5)
if trim_code > 63
  let trim_code = 63
end
if trim_code < 0
  let trim_code = 0
end
let codes[0] = 63
let codes[1] = trim_code

* per code (0: code 63, 1: trim code): charge at Tp and 0.8 Tp over packets 3 to 5
foreach k 0 1
  let c = codes[$k]
  let b5 = floor(c/32)
  let b4 = floor((c - 32*b5)/16)
  let b3 = floor((c - 32*b5 - 16*b4)/8)
  let b2 = floor((c - 32*b5 - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 32*b5 - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 32*b5 - 16*b4 - 8*b3 - 4*b2 - 2*b1
  let per = q32_pc*1e-12*(168 + c)/200/7.5e-6
  let t1 = 20e-9 + 2*per
  let t2 = t1 + 3*per
  let tstop = t2 + 10e-9
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  alterparam tb4 = $&b4
  alterparam tb5 = $&b5
  alterparam per = $&per
  alterparam tp = 140n
  reset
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
  let qt[$k] = qa/3*1e12
  let step[$k] = 1e3*smax
  if -smin > smax
    let step[$k] = -1e3*smin
  end
  let olow[$k] = omin
  let opeak[$k] = opk
  let qsens[$k] = abs(qs/3/1e6*1e15)
  let pwr[$k] = 1e6*ivdd*vdda
  meas tran vsr avg v(sum) from=$&t2 to=$&tstop
  meas tran vrr avg v(vrst) from=$&t2 to=$&tstop
  let rest[$k] = 1e3*(vsr - vrr)
  alterparam tp = 112n
  reset
  tran 0.2n $&tstop
  meas tran qb integ i(vpsum) from=$&t1 to=$&t2
  let qw[$k] = abs(100*(qt[$k] - qb/3*1e12)/qt[$k])
end

let sum_rest_mv = rest[1]

let q_pc_c63 = qt[0]
let q_width_pct_c63 = qw[0]
let sum_step_mv_c63 = step[0]
let out_low_v_c63 = olow[0]
let q_pc_trim = qt[1]
let q_width_pct_trim = qw[1]
let sum_step_mv_trim = step[1]
let out_low_v_trim = olow[1]
let q_width_pct = vecmax(qw)
let sum_step_mv = vecmax(step)
let out_low_v = vecmin(olow)
let out_peak_v = vecmax(opeak)
let q_sensor_fc = vecmax(qsens)
let pkt_power_uw = vecmax(pwr)
print q32_pc trim_code q_pc_c63 q_width_pct_c63 sum_step_mv_c63 out_low_v_c63
print q_pc_trim q_width_pct_trim sum_step_mv_trim out_low_v_trim
print q_width_pct sum_step_mv out_low_v out_peak_v q_sensor_fc pkt_power_uw
print sum_rest_mv
.endc
.end
