packet_charge: charge of one packet at code 32, the packet alone with SUM held at 0.55 V

* The second of two packets 300 ns apart is measured: the charge that the packet takes out
* of SUM from 10 ns before its FIRE edge to 10 ns before the next one. One transient, since the
* row's 30 mismatch samples run this deck too; the trim code is set by tb0 to tb5 (code 32 here).
* Figure: q_pc, the charge at code 32 (pC).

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
tran 0.2n 610n
meas tran q integ i(vpsum) from=310n to=610n
let q_pc = q*1e12
print q_pc
.endc
.end
