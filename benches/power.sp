Orcip power: the whole core at 7.5 uA, averaged over 5 us
.include $ROOT/benches/include/conditions.spice
.include $ROOT/spice/orcip_core.spice
.param iin=7.5u
xcore vdd vss ibias vcm vrst vref vth iin vss mode8_static trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core
.ic v(out)=0.7 v(iin)=0.55

.save v(vdd) i(vdd) v(vref_src) i(vref) v(fire) v(xcore.xclamp.en)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
tran 2n 8u 0 1n
* the bias current is drawn from VDD through the mirror, so VDD's power holds it
let supply_power = -v(vdd) * i(vdd)
let vref_power = -v(vref_src) * i(vref)
meas tran p_vdd avg supply_power from=3u to=8u
meas tran p_vref avg vref_power from=3u to=8u
* the overload clamp must rest at 7.5 uA
meas tran clamp_en_max max v(xcore.xclamp.en) from=3u to=8u
let clamp_en_v = clamp_en_max
let power_uw = (p_vdd + p_vref) * 1e6
let vdd_uw = p_vdd * 1e6
let vref_uw = p_vref * 1e6
print power_uw
print vdd_uw
print vref_uw
print clamp_en_v
.endc
.end
