* Orcip model parameters: integrator, packet and sensor at 7.5 uA, FIRE a bench pulse of the
* one-shot's width tp every per. The model bench (scripts/model_bench.py) sets tp, per and
* the trim bits tb0 to tb3 for each code and reads OUT before each pulse.
.param tp = 135n
.param per = {2e-12/7.5e-6}
.param tdel = 30n
.param tb0 = 0
.param tb1 = 0
.param tb2 = 0
.param tb3 = 1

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

iibi vdd ibi 1u
ribi ibi 0 1g
iibp vdd ibp 1u
ribp ibp 0 1g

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

xint vdd 0 ibi vcm sum out out orcip_integrator
xpkt vdd 0 ibp fire vref vrst sum trim0 trim1 trim2 trim3 orcip_packet
.save v(out) v(fire) v(sum)
