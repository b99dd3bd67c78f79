packet_charge: charge of one packet at code 8, the packet alone with SUM held at 0.55 V

* The second of two packets 300 ns apart is measured: the charge that the packet takes out
* of SUM from 10 ns before its FIRE edge to 10 ns before the next one.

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

* code 8
xdut vdd 0 ib fire vref vrst sum 0 0 0 vdd orcip_packet

.save i(vpsum)
.control
tran 0.2n 610n
meas tran q integ i(vpsum) from=310n to=610n
let q_pc = q*1e12
print q_pc
.endc
.end
