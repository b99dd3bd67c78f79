Orcip convert in 8-bit mode: the whole core and the counter at 4.0 uA, trimmed, to the second valid 8-bit window
.include $ROOT/benches/include/conditions.spice
.include $ROOT/benches/include/counter.spice
.include $ROOT/spice/orcip_core.spice
.param iin=4u mode8=1
xcore vdd vss ibias vcm vrst vref vth iin testen mode8en trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* start inside OUT's band, so the first pulse comes within one period
.ic v(out)=0.7 v(iin)=0.55

* The counter leaves reset in a 6-bit window; mode8 takes effect at its end (16 us), the first
* 8-bit window (16 to 80 us) gives no code, the next two end at 144 and 208 us.
.save v(fire) v(vdd) v(valid) v(mode8en) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
tran 2n 209u 0 1n
let half = v(vdd)[0] / 2
meas tran a0 find v(c0) when v(valid)=$&half fall=1
meas tran a1 find v(c1) when v(valid)=$&half fall=1
meas tran a2 find v(c2) when v(valid)=$&half fall=1
meas tran a3 find v(c3) when v(valid)=$&half fall=1
meas tran a4 find v(c4) when v(valid)=$&half fall=1
meas tran a5 find v(c5) when v(valid)=$&half fall=1
meas tran a6 find v(c6) when v(valid)=$&half fall=1
meas tran a7 find v(c7) when v(valid)=$&half fall=1
meas tran b0 find v(c0) when v(valid)=$&half fall=2
meas tran b1 find v(c1) when v(valid)=$&half fall=2
meas tran b2 find v(c2) when v(valid)=$&half fall=2
meas tran b3 find v(c3) when v(valid)=$&half fall=2
meas tran b4 find v(c4) when v(valid)=$&half fall=2
meas tran b5 find v(c5) when v(valid)=$&half fall=2
meas tran b6 find v(c6) when v(valid)=$&half fall=2
meas tran b7 find v(c7) when v(valid)=$&half fall=2
meas tran m8 find v(mode8en) when v(valid)=$&half fall=2
meas tran tvalid1 when v(valid)=$&half rise=1
meas tran tvalid2 when v(valid)=$&half rise=2

let code8_first = (a0 gt half) + 2 * (a1 gt half) + 4 * (a2 gt half) + 8 * (a3 gt half) + 16 * (a4 gt half) + 32 * (a5 gt half) + 64 * (a6 gt half) + 128 * (a7 gt half)
let code8 = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half) + 64 * (b6 gt half) + 128 * (b7 gt half)
let mode8_of_code = m8 gt half
let first_end_us = tvalid1 * 1e6
let second_end_us = tvalid2 * 1e6
print code8_first
print code8
print mode8_of_code
print first_end_us
print second_end_us
.endc
.end
