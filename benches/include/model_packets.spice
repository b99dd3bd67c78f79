* Orcip model parameters: integrator, packet, bias block and clamp as in the core, and the
* sensor at 7.5 uA, FIRE a bench pulse of the one-shot's width tp every per. The model bench
* (scripts/model_bench.py) sets tp, per and the trim bits tb0 to tb5 for each code and reads
* OUT before each pulse. TESTEN is low and MODE8 high, as in the membrane bench
* (benches/model_membrane.sp) that measures I_off: OUT stays below the keep-alive's gate.
.param tp = 135n
.param per = {2e-12/7.5e-6}
.param tdel = 30n
.param tb0 = 0
.param tb1 = 0
.param tb2 = 0
.param tb3 = 0
.param tb4 = 0
.param tb5 = 1

vdd vdd 0 {vdd}
vvcm vcms 0 {0.55 + 0}
rvcm vcms vcm 100
vvrst vrsts 0 {0.55 + 0}
rvrst vrsts vrst 100
vvref vrefs 0 {1.0 + 0}
rvref vrefs vref 100
vt0 trim0 0 {vdd*tb0}
vt1 trim1 0 {vdd*tb1}
vt2 trim2 0 {vdd*tb2}
vt3 trim3 0 {vdd*tb3}
vt4 trim4 0 {vdd*tb4}
vt5 trim5 0 {vdd*tb5}
vten ten 0 0
vmode8 mode8 0 {vdd}
vcmp cmp 0 0

* IBIAS: 1 uA drawn out of the pin, 1 GOhm beside it
ibias ibias 0 1u
rbias ibias 0 1g

* sensor at 7.5 uA with its 1 MOhm and 2 pF
isens vcm sum 7.5u
rsens sum vcm 1meg
csens sum vcm 2p

* FIRE: width tp, 1 ns edges through 100 Ohm, as the one-shot's output wire
vfire fires 0 pulse(0 {vdd} {tdel} 1n 1n {tp - 1n} {per})
rfire fires fire 100
cfire fire 0 25f

* OUT held at SUM until 6 ns for the operating point
vhold hold 0 pwl(0 1 5n 1 6n 0)
shold out sum hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=6.67k roff=1e14

xbias vdd 0 ibias ten mode8 vref out ib_ota ib_cmp ib_os ib_pkt sum sum orcip_bias
xint vdd 0 ib_ota vcm sum out out orcip_integrator
xpkt vdd 0 ib_pkt fire vref vrst sum trim0 trim1 trim2 trim3 trim4 trim5 orcip_packet
* the clamp with its comparator input low: its switch stays open
xclamp vdd 0 cmp fire sum out trig orcip_clamp
xl1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl2 ib_os ib_os 0 0 sg13_lv_nmos w=2u l=2u ng=1
.save v(out) v(fire) v(sum)
