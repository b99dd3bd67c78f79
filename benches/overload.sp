Orcip overload: 4.0 uA, then 4.0 uA plus over (16 uA in all by default, twice full scale) for one window, then 4.0 uA from a window start
.include $ROOT/benches/include/conditions.spice
.include $ROOT/benches/include/counter.spice
.include $ROOT/spice/orcip_core.spice
.param iin=4u over=12u tover=16.0u tback=32.0u
xcore vdd vss ibias vcm vrst vref vth iin testen mode8en trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* over added for the whole second window after reset; back to 4.0 uA at the start of the third.
* The counter takes the count that its synchroniser held two clocks before the window end, so
* a window of pulses ends 0.5 us before valid: the second one runs from 16.01 to 32.01 us.
iover vcm iin pwl(0 0 {tover} 0 {tover + 1n} {over} {tback} {over} {tback + 1n} 0)

* start inside OUT's band, so the first pulse comes within one period
.ic v(out)=0.7 v(iin)=0.55

.save v(fire) v(out) v(iin) v(vdd) v(xcore.xclamp.en) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
tran 2n 49u 0 1n
let half = v(vdd)[0] / 2
meas tran a0 find v(c0) when v(valid)=$&half fall=1
meas tran a1 find v(c1) when v(valid)=$&half fall=1
meas tran a2 find v(c2) when v(valid)=$&half fall=1
meas tran a3 find v(c3) when v(valid)=$&half fall=1
meas tran a4 find v(c4) when v(valid)=$&half fall=1
meas tran a5 find v(c5) when v(valid)=$&half fall=1
meas tran b0 find v(c0) when v(valid)=$&half fall=2
meas tran b1 find v(c1) when v(valid)=$&half fall=2
meas tran b2 find v(c2) when v(valid)=$&half fall=2
meas tran b3 find v(c3) when v(valid)=$&half fall=2
meas tran b4 find v(c4) when v(valid)=$&half fall=2
meas tran b5 find v(c5) when v(valid)=$&half fall=2
meas tran tvalid1 when v(valid)=$&half rise=1
meas tran tvalid2 when v(valid)=$&half rise=2
meas tran out_low min v(out) from=16.0u to=32.0u
meas tran sum_high max v(iin) from=16.0u to=32.0u
meas tran out_at_back find v(out) at=32.0u
meas tran sum_at_back find v(iin) at=32.0u
* the clamp must rest once the input is back in range
meas tran clamp_after max v(xcore.xclamp.en) from=33u to=48u

let code_overload = (a0 gt half) + 2 * (a1 gt half) + 4 * (a2 gt half) + 8 * (a3 gt half) + 16 * (a4 gt half) + 32 * (a5 gt half)
let code_after = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let overload_end_us = tvalid1 * 1e6
let after_end_us = tvalid2 * 1e6
let out_low_v = out_low
let sum_high_v = sum_high
let out_at_back_v = out_at_back
let sum_at_back_v = sum_at_back
let clamp_after_v = clamp_after
print code_overload
print code_after
print overload_end_us
print after_end_us
print out_low_v
print sum_high_v
print out_at_back_v
print sum_at_back_v
print clamp_after_v
.endc
.end
