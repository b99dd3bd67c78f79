Orcip convert: the whole core and the counter, two windows at 4.0 uA
.include $ROOT/benches/include/conditions.spice
.include $ROOT/benches/include/counter.spice
.include $ROOT/spice/orcip_core.spice
xcore vdd vss ibias vcm vrst vref vth iin testen mode8en trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* start inside OUT's band, so the first pulse comes within one period
.ic v(out)=0.7 v(iin)=0.55

.save v(fire) v(out) v(iin) v(vcm) v(vdd) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
tran 2n 33u 0 1n
let half = v(vdd)[0] / 2
meas tran b0 find v(c0) when v(valid)=$&half fall=1
meas tran b1 find v(c1) when v(valid)=$&half fall=1
meas tran b2 find v(c2) when v(valid)=$&half fall=1
meas tran b3 find v(c3) when v(valid)=$&half fall=1
meas tran b4 find v(c4) when v(valid)=$&half fall=1
meas tran b5 find v(c5) when v(valid)=$&half fall=1
meas tran vcm_max max v(vcm) from=1u to=33u
meas tran vcm_min min v(vcm) from=1u to=33u
meas tran out_max max v(out) from=5u to=33u
meas tran out_min min v(out) from=5u to=33u

* the first valid code is that of the second window after reset
let code = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let rise = vcm_max - 0.55
let dip = 0.55 - vcm_min
let vcm_excursion_mv = 1e3 * ((rise gt dip) * rise + (rise le dip) * dip)
print code
print vcm_excursion_mv
print out_max
print out_min
.endc
.end
