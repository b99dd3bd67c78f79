Orcip linearity: the whole core at nine currents from 0.5 to 7.5 uA, mid trim, and 7.5 uA in 8-bit mode
.include $ROOT/benches/include/conditions.spice
.include $ROOT/spice/orcip_core.spice
xcore vdd vss ibias vcm vrst vref vth iin vss mode8_static trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* start inside OUT's band, 0.1 V above VTH, so the first pulse comes within half a period
.ic v(out)=0.6 v(iin)=0.55

.save v(fire) v(vdd)
.control
* rate from pulses 2 to 3: with the largest Cf and packet (8.8 pF, 2.27 pC) the third pulse
* comes 5.4 pC after the start, so 6 pC of input and 0.3 us; the loop is periodic from the
* first packet on
foreach current 500 1375 2250 3125 4000 4875 5750 6625 7500
  alter @isens[dc] = $current * 1e-9
  let stop = 6e-12 / ($current * 1e-9) + 0.3e-6
  * steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
  tran 2n $&stop 0 1n
  wrdata fire_{$current}.txt v(fire)
end

* 8-bit mode: the keep-alive gated off in OUT's band, the one difference from the 6-bit runs
let mode8_level = v(vdd)[0]
alter vmode8_static dc = $&mode8_level
tran 2n $&stop 0 1n
wrdata fire8_7500.txt v(fire)
.endc
.end
