Orcip test current against the membrane voltage, SUM swept from 0.40 to 0.70 V, its leakage when off, and the keep-alive
xbias vdd 0 ibias ten ib_ota ib_cmp ib_os ib_pkt itest ikeep orcip_bias
vdd vdd 0 {vdd}
vten ten 0 {vdd}
ibias ibias 0 1u
rbias ibias 0 1g
vsum itest 0 0.55
vkeep ikeep 0 0.55

* the blocks' input diodes
xl1 ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl3 ib_os ib_os 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl4 ib_pkt ib_pkt 0 0 sg13_lv_nmos w=2u l=2u ng=1

.control
dc vsum 0.40 0.70 0.01
let itest_ua = i(vsum) * 1e6
meas dc itest_040_ua find itest_ua at=0.40
meas dc itest_055_ua find itest_ua at=0.55
meas dc itest_070_ua find itest_ua at=0.70
meas dc itest_min_ua min itest_ua
meas dc itest_max_ua max itest_ua

* switched off, SUM at VCM
alter vten 0
op
let itest_off_na = i(vsum) * 1e9
let keepalive_na = i(vkeep) * 1e9
print itest_off_na
print keepalive_na
.endc
.end
