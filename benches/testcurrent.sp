Orcip test current: bias block ITEST into the integrator's SUM
* 6-bit mode: the keep-alive flows into SUM as in the core, its gate off
xbias vdd 0 ibias ten 0 vref out ib_ota ib_cmp ib_os ib_pkt itest sum orcip_bias
xint vdd 0 ib_ota vcm sum out out orcip_integrator
vdd vdd 0 {vdd}
vten ten 0 {vdd}
vref vref 0 {1.00 + 0}

* bench reference: 1 uA out of IBIAS with 1 GOhm beside it
ibias ibias 0 1u
rbias ibias 0 1g

* VCM through 100 Ohm, sensor 1 MOhm to it
vcm vcmsrc 0 {0.55 + 0}
rcm vcmsrc vcm 100
rsens sum vcm 1meg

* ammeter between ITEST and SUM
vmeas itest sum 0

* bench DC path across Cf keeps OUT in its band: 4 uA x 20 kOhm = 80 mV below VCM
rdc sum out 20k

* the other blocks' inputs: NMOS diodes as in their cells
xlc ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xlo ib_os ib_os 0 0 sg13_lv_nmos w=2u l=2u ng=1
xlp ib_pkt ib_pkt 0 0 sg13_lv_nmos w=2u l=2u ng=1

.control
op
let itest_ua = i(vmeas) * 1e6
let vpin_v = v(ibias)
let out_op_v = v(out)
let sum_op_v = v(sum)
print itest_ua
print vpin_v
print out_op_v
print sum_op_v
.endc
.end
