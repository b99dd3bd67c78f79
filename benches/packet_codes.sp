packet_codes: the trim's steps and reach from the charge at codes 0, 1, 2, 4, 8, 16, 32 and 63, the packet alone with SUM held at 0.55 V

* The deck of packet_charge.sp (two packets 300 ns apart, the second measured) run at codes 0, 1,
* 2, 4, 8, 16, 32 and 63. The array is binary-weighted, each bit a group of units on its own
* bottom-plate line, so a code's charge is Q(0) plus the sum of its bits' weights
* w(bit) = Q(2^bit) - Q(0); code 63 is measured as well and held against that sum.
*   q_c0_pc, q_c32_pc, q_c63_pc   charge at codes 0, 32 and 63 (pC)
*   w0_pct ... w5_pct              each bit's weight in % of Q(32)
*   sum_error_fc                   Q(63) measured minus Q(0) + w0 + ... + w5: how well the sum holds
*   range_low_pct                  (Q(0) - Q(32)) / Q(32) in %, the trim's reach downwards
*   range_high_pct                 (Q(63) - Q(32)) / Q(32) in %, its reach upwards
*   step_min_pct, step_max_pct     smallest and largest Q(c) - Q(c - 1) over c = 1 to 63, in %
*                                  of Q(32), from the weights: the step from c - 1 to c adds the
*                                  weight of c's lowest set bit and takes off those of the bits
*                                  below it, so the six carries 0->1, 1->2, 3->4, 7->8, 15->16
*                                  and 31->32 are every step there is

.param tb0 = 0
.param tb1 = 0
.param tb2 = 0
.param tb3 = 0
.param tb4 = 0
.param tb5 = 0

vdd vdd 0 {vdd}

* SUM held by a bench source through a small resistance
vsum sums 0 {0.55 + 0}
rsum sums sumh 10
vpsum sumh sum 0

* references through 100 Ohm, with their pin capacitance
vvref vrefs 0 {1.00 + 0}
rvref vrefs vref 100
cvref vref 0 1p
vvrst vrsts 0 {0.55 + 0}
rvrst vrsts vrst 100
cvrst vrst 0 1p

* 1 uA into IB, 1 GOhm beside the source
iib vdd ib 1u
rib ib 0 1g

* FIRE: 140 ns with 1 ns edges through 100 Ohm, every 300 ns
vfire fires 0 pulse(0 {vdd} 20n 1n 1n 139n 300n)
rfire fires fire 100

* trim code, one bit a pin
vt0 trim0 0 {vdd*tb0}
vt1 trim1 0 {vdd*tb1}
vt2 trim2 0 {vdd*tb2}
vt3 trim3 0 {vdd*tb3}
vt4 trim4 0 {vdd*tb4}
vt5 trim5 0 {vdd*tb5}

xdut vdd 0 ib fire vref vrst sum trim0 trim1 trim2 trim3 trim4 trim5 orcip_packet

.save i(vpsum)
.control
* made before the first analysis, so that they live in the constants plot for every run
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
let qc = vector(8)
let c = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let k = 0
while k < 8
  let c = codes[k]
  let b5 = floor(c/32)
  let b4 = floor((c - 32*b5)/16)
  let b3 = floor((c - 32*b5 - 16*b4)/8)
  let b2 = floor((c - 32*b5 - 16*b4 - 8*b3)/4)
  let b1 = floor((c - 32*b5 - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = c - 32*b5 - 16*b4 - 8*b3 - 4*b2 - 2*b1
  alterparam tb0 = $&b0
  alterparam tb1 = $&b1
  alterparam tb2 = $&b2
  alterparam tb3 = $&b3
  alterparam tb4 = $&b4
  alterparam tb5 = $&b5
  reset
  tran 0.2n 610n
  meas tran q integ i(vpsum) from=310n to=610n
  let qc[k] = q*1e12
  destroy all
  let k = k + 1
end
let q_c0_pc = qc[0]
let q_c32_pc = qc[6]
let q_c63_pc = qc[7]
* w[b]: weight of bit b in % of Q(32)
let w = 100*(qc[1,6] - qc[0])/qc[6]
let w0_pct = w[0]
let w1_pct = w[1]
let w2_pct = w[2]
let w3_pct = w[3]
let w4_pct = w[4]
let w5_pct = w[5]
let sum_error_fc = 1e3*(qc[7] - qc[0]) - 10*qc[6]*(w[0] + w[1] + w[2] + w[3] + w[4] + w[5])
let range_low_pct = 100*(qc[0] - qc[6])/qc[6]
let range_high_pct = 100*(qc[7] - qc[6])/qc[6]
* the carry into bit b: its weight less those of bits 0 to b - 1
let steps = vector(6)
let steps[0] = w[0]
let steps[1] = w[1] - w[0]
let steps[2] = w[2] - w[1] - w[0]
let steps[3] = w[3] - w[2] - w[1] - w[0]
let steps[4] = w[4] - w[3] - w[2] - w[1] - w[0]
let steps[5] = w[5] - w[4] - w[3] - w[2] - w[1] - w[0]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
print q_c0_pc q_c32_pc q_c63_pc w0_pct w1_pct w2_pct w3_pct w4_pct w5_pct sum_error_fc
print range_low_pct range_high_pct step_min_pct step_max_pct
.endc
.end
