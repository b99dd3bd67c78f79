Orcip clamp open at full scale: the whole core at 8.0 uA, mid trim; the clamp switch's gate must stay low
.include $ROOT/benches/include/conditions.spice
.include $ROOT/spice/orcip_core.spice
.param iin=8u
xcore vdd vss ibias vcm vrst vref vth iin vss mode8_static trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* start inside OUT's band: the first pulse comes 0.2 V x 8 pF / 8 uA = 0.2 us later, then one
* about every 0.25 us; ten packets at the highest rate of the range, with its lowest OUT
.ic v(out)=0.7 v(iin)=0.55

.save v(fire) v(vdd) v(out) v(xcore.xclamp.en)
.control
* steps of at most 1 ns, as in the other whole-core decks
tran 2n 2.8u 0 1n
let half = v(vdd)[0] / 2
meas tran tfirst when v(fire)=$&half rise=1
meas tran tlast when v(fire)=$&half rise=10
meas tran en_max max v(xcore.xclamp.en) from=0.1u to=2.8u
meas tran out_low min v(out) from=0.1u to=2.8u
let clamp_gate_v = en_max
let out_min_v = out_low
let packets_ns = (tlast - tfirst) * 1e9 / 9
if tlast > tfirst
  print clamp_gate_v
  print out_min_v
  print packets_ns
else
  echo Error: fewer than ten packets at 8 uA
end
.endc
.end
