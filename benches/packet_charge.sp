packet_charge: charge of one packet at code 32, and the weight of each trim bit, the packet alone with SUM held at 0.55 V

* The second of two packets 300 ns apart is measured: the charge that the packet takes out
* of SUM from 10 ns before its FIRE edge to 10 ns before the next one. Code 32 first (row
* packet_charge and its mismatch samples), then codes 0, 1, 2, 4, 8, 16 and 63.
* Figures:
*   q_pc                 charge at code 32 (pC)
*   q_pc_c0, q_pc_c63    charge at codes 0 and 63 (pC)
*   bit0_fc .. bit5_fc   Q(2^k) - Q(0): the weight of each trim bit (fC; 10, 20, 40, 80, 160, 320 drawn)
*   step_fc              (Q(63) - Q(0)) / 63, the mean step (fC)
*   bit_err_pct          largest |bit weight / (2^k x step) - 1| over the six bits, in % of the bit

.param tb0 = 0
.param tb1 = 0
.param tb2 = 0
.param tb3 = 0
.param tb4 = 0
.param tb5 = 1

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
* code 32
tran 0.2n 610n
meas tran q integ i(vpsum) from=310n to=610n
let q_pc = q*1e12
* codes 0, 1, 2, 4, 8, 16 (bits off, then one at a time) and 63
let qc = vector(8)
let k = 0
foreach code 0 1 2 4 8 16 32 63
  let c = $code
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
  let qm = 0
  tran 0.2n 610n
  meas tran qm integ i(vpsum) from=310n to=610n
  let qc[k] = qm*1e15
  let k = k + 1
end
let q_pc_c0 = qc[0]*1e-3
let q_pc_c63 = qc[7]*1e-3
let bit0_fc = qc[1] - qc[0]
let bit1_fc = qc[2] - qc[0]
let bit2_fc = qc[3] - qc[0]
let bit3_fc = qc[4] - qc[0]
let bit4_fc = qc[5] - qc[0]
let bit5_fc = qc[6] - qc[0]
let step_fc = (qc[7] - qc[0])/63
let errs = vector(6)
let errs[0] = abs(100*(bit0_fc/(1*step_fc) - 1))
let errs[1] = abs(100*(bit1_fc/(2*step_fc) - 1))
let errs[2] = abs(100*(bit2_fc/(4*step_fc) - 1))
let errs[3] = abs(100*(bit3_fc/(8*step_fc) - 1))
let errs[4] = abs(100*(bit4_fc/(16*step_fc) - 1))
let errs[5] = abs(100*(bit5_fc/(32*step_fc) - 1))
let bit_err_pct = vecmax(errs)
print q_pc q_pc_c0 q_pc_c63 step_fc bit_err_pct
print bit0_fc bit1_fc bit2_fc bit3_fc bit4_fc bit5_fc
.endc
.end
