packet_every_code: the packet's width and SUM budgets at each of the 64 trim codes, with the integrator at 7.5 uA

* At each code c, two transient runs at the period that balances the packet against 7.5 uA,
* measured over packets 3 to 5 as in benches/packet.sp: the charge at Tp and at 0.8 Tp, and
* SUM's largest excursion from VCM. The period follows 168 + c quarter units of 10 fF from a
* first run at code 32. Figures:
*   width_max_pct, width_code   the largest |Q(Tp) - Q(0.8 Tp)| / Q(Tp) in % and its code
*   sum_step_max_mv, step_code  the largest |V(SUM) - V(VCM)| while packets are taken, its code
*   codes_run                   how many codes were run (64)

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
let per = 2e-12/7.5e-6
let t1 = 20e-9 + per
let t2 = t1 + 2*per
let tstop = t2 + 10e-9
let q32_pc = 0
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let qtp = 0
let width = 0
let sstep = 0
let width_max_pct = 0
let width_code = -1
let sum_step_max_mv = 0
let step_code = -1
let codes_run = 0

* Q(code 32) from packets 2 and 3 at the period of 2 pC
tran 0.2n $&tstop
meas tran q0 integ i(vpsum) from=$&t1 to=$&t2
let q32_pc = q0/2*1e12

let c = 0
while c < 64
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
  let qtp = qa/3
  let sstep = 1e3*smax
  if -smin > smax
    let sstep = -1e3*smin
  end
  alterparam tp = 112n
  reset
  tran 0.2n $&tstop
  meas tran qb integ i(vpsum) from=$&t1 to=$&t2
  let width = abs(100*(qtp - qb/3)/qtp)
  if width > width_max_pct
    let width_max_pct = width
    let width_code = c
  end
  if sstep > sum_step_max_mv
    let sum_step_max_mv = sstep
    let step_code = c
  end
  echo code $&c width_pct $&width sum_step_mv $&sstep
  let codes_run = codes_run + 1
  let c = c + 1
end

print width_max_pct
print width_code
print sum_step_max_mv
print step_code
print codes_run
.endc
.end
