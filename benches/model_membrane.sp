Orcip model parameters: the membrane's own current, Cf and OUT's swing

* Integrator, packet (FIRE held low, mid trim 32), bias block (TESTEN low, MODE8 high) and
* clamp (its comparator input low) as in the core, with the sensor's 1 MOhm and 2 pF. Every
* block takes its 1 uA from the bias block, and the bias block's ITEST and IKEEP outputs and
* the clamp's switch sit on SUM as in the core, so that I_off holds each current into SUM with
* no input: the OTA's offset across 1 MOhm, the test current's leakage when off, the
* keep-alive's leakage while OUT is below its gate, and the switches' and junctions' leakage.
* OUT is held at SUM until 6 ns. With no input, OUT's slope from 1 to 4 us gives I_off;
* -1.5 uA from 4.5 to 5.5 us gives Cf; -30 uA from 6 to 7 us and +30 uA from 7 to 8 us take OUT
* to its two swing limits.

vdd vdd 0 {vdd}
vvcm vcms 0 {0.55 + 0}
rvcm vcms vcm 100
vvrst vrsts 0 {0.55 + 0}
rvrst vrsts vrst 100
vvref vrefs 0 {1.0 + 0}
rvref vrefs vref 100
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 {vdd}
vfire fire 0 0
vten ten 0 0
vmode8 mode8 0 {vdd}
vcmp cmp 0 0
* the clamp's latch powers up either way: one pulse on the clamp's own FIRE input while its
* comparator input is low clears it, as the end of any normal packet does in the core
vfirec firec 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0)

* IBIAS: 1 uA drawn out of the pin, 1 GOhm beside it
ibias ibias 0 1u
rbias ibias 0 1g

isens vcm sum pwl(0 0 4.5u 0 4.501u -1.5u 5.5u -1.5u 5.501u 0 6u 0 6.001u -30u 7u -30u 7.001u 30u 8u 30u)
rsens sum vcm 1meg
csens sum vcm 2p

vhold hold 0 pwl(0 1 5n 1 6n 0)
shold out sum hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=6.67k roff=1e14

xbias vdd 0 ibias ten mode8 vref out ib_ota ib_cmp ib_os ib_pkt sum sum orcip_bias
xint vdd 0 ib_ota vcm sum out out orcip_integrator
xpkt vdd 0 ib_pkt fire vref vrst sum trim0 trim1 trim2 trim3 trim4 trim5 orcip_packet
xclamp vdd 0 cmp firec sum out trig orcip_clamp
* the comparator's and one-shot's bias inputs, as their own mirrors take them
xl1 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl2 ib_os ib_os 0 0 sg13_lv_nmos w=2u l=2u ng=1

.save v(out) v(sum)
.control
tran 2n 8u 0 2n
meas tran v1 find v(out) at=1u
meas tran v4 find v(out) at=4u
meas tran va find v(out) at=4.6u
meas tran vb find v(out) at=5.4u
meas tran vhigh max v(out) from=6.5u to=7u
meas tran vlow min v(out) from=7.5u to=8u
* OUT falls at (I_in + I_off) / Cf
let slope_off = (v4 - v1) / 3u
let slope_in = (vb - va) / 0.8u
let cf_pf = 1e12 * (-1.5e-6) / (slope_off - slope_in)
let ioff_na = -1e9 * cf_pf * 1e-12 * slope_off
let out_max_v = vhigh
let out_min_v = vlow
if cf_pf > 0 & out_max_v > out_min_v
  print cf_pf ioff_na out_min_v out_max_v
else
  echo Error: the membrane did not integrate
end
.endc
.end
