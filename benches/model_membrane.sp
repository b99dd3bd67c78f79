Orcip model parameters: the membrane's own current, Cf and OUT's swing

* Integrator, packet (FIRE held low, trim 8) and the sensor's 1 MOhm and 2 pF, each block fed
* 1 uA. OUT is held at SUM until 6 ns. With no input, OUT's slope from 1 to 4 us gives I_off
* (the OTA's offset across 1 MOhm and the switches' leakage); -1.5 uA from 4.5 to 5.5 us gives
* Cf; -30 uA from 6 to 7 us and +30 uA from 7 to 8 us take OUT to its two swing limits.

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
vt3 trim3 0 {vdd}
vfire fire 0 0

iibi vdd ibi 1u
ribi ibi 0 1g
iibp vdd ibp 1u
ribp ibp 0 1g

isens vcm sum pwl(0 0 4.5u 0 4.501u -1.5u 5.5u -1.5u 5.501u 0 6u 0 6.001u -30u 7u -30u 7.001u 30u 8u 30u)
rsens sum vcm 1meg
csens sum vcm 2p

vhold hold 0 pwl(0 1 5n 1 6n 0)
shold out sum hold 0 swhold
.model swhold sw vt=0.5 vh=0 ron=6.67k roff=1e14

xint vdd 0 ibi vcm sum out out orcip_integrator
xpkt vdd 0 ibp fire vref vrst sum trim0 trim1 trim2 trim3 orcip_packet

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
