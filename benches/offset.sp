Orcip integrator: input offset of the OTA, read on SUM with OUT held in its band
xint vdd 0 ib vcm sum out out orcip_integrator
vdd vdd 0 {vdd}
iib vdd ib 1u
rib ib 0 1g

* VCM through 100 Ohm, sensor's 1 MOhm to it
vcm vcmsrc 0 {0.55 + 0}
rcm vcmsrc vcm 100
rsens sum vcm 1meg

* bench DC path across Cf, so that OUT sits near VCM and the OTA is in its linear range
rdc sum out 20k

.control
op
let ota_offset_mv = (v(sum) - v(vcm)) * 1e3
let reverse_na = -ota_offset_mv * 1e-3 / 1e6 * 1e9
print ota_offset_mv
print reverse_na
.endc
.end
