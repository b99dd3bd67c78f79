Orcip bias: test current against SUM from 0.40 to 0.70 V, its leakage when off, and the keep-alive in both modes with its gate on OUT
xbias vdd 0 ibias ten mode8 vref out ib_ota ib_cmp ib_os ib_pkt itest ikeep orcip_bias
vdd vdd 0 {vdd}
vten ten 0 {vdd}
* 6-bit mode first: the keep-alive always flows
vmode8 mode8 0 0
ibias ibias 0 1u
rbias ibias 0 1g
* VREF through its 100 Ohm, as in the core's benches; OUT held by a source (gate input only)
vrefsrc vrefsrc 0 {1.00 + 0}
rref vrefsrc vref 100
vout out 0 {0.60 + 0}
* ITEST and IKEEP both on SUM's rest level
vsum itest 0 {0.55 + 0}
vkeep ikeep 0 {0.55 + 0}

* the blocks' input diodes
xl1 ib_ota ib_ota 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl2 ib_cmp ib_cmp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl3 ib_os ib_os 0 0 sg13_lv_nmos w=2u l=2u ng=1
xl4 ib_pkt ib_pkt 0 0 sg13_lv_nmos w=2u l=2u ng=1

.control
* test current on, SUM swept over the integrator's range
dc vsum 0.40 0.70 0.01
let itest_ua = i(vsum) * 1e6
meas dc itest_040_ua find itest_ua at=0.40
meas dc itest_055_ua find itest_ua at=0.55
meas dc itest_070_ua find itest_ua at=0.70
meas dc itest_min_ua min itest_ua
meas dc itest_max_ua max itest_ua

* test current off, SUM at VCM; 6-bit mode, OUT in its band: the keep-alive flows
alter vten 0
op
let itest_off_na = abs(i(vsum)) * 1e9
let keepalive_na = i(vkeep) * 1e9
print itest_off_na
print keepalive_na
* the block's supply current with the test current off (IBIAS's 1 uA and the four outputs in)
let bias_idd_ua = -i(vdd) * 1e6
print bias_idd_ua
set idd6_ua = $&bias_idd_ua
let vdd_v = v(vdd)

* 8-bit mode, OUT in its band: only the steering switch's leakage reaches SUM
alter vmode8 dc = $&vdd_v
alter vout dc = 0.75
op
let keepalive_off_na = abs(i(vkeep)) * 1e9
let gate_ref_v = v(xbias.vg)
let divider_na = (v(vrefsrc) - v(vref)) / 100 * 1e9
print keepalive_off_na
print gate_ref_v
print divider_na
* the gate comparator's share: tail and second stage
let bias_idd8_ua = -i(vdd) * 1e6
let gate_idd_na = (bias_idd8_ua - $idd6_ua) * 1e3
print bias_idd8_ua
print gate_idd_na

* 8-bit mode, OUT at the OTA's upper rail: the keep-alive flows
alter vout dc = 0.90
op
let keepalive_on_na = i(vkeep) * 1e9
print keepalive_on_na
let half = keepalive_on_na / 2
set half_na = $&half

* the gate: OUT rising slowly through it (the DC sweep follows the branch it is on), then falling
dc vout 0.70 0.90 0.0002
let ik_rise = i(vkeep) * 1e9
meas dc keepalive_gate_v when ik_rise=$half_na rise=1
set gate_v = $&keepalive_gate_v
dc vout 0.90 0.70 -0.0002
let ik_fall = i(vkeep) * 1e9
meas dc keepalive_release_v when ik_fall=$half_na fall=1
let keepalive_hyst_mv = ($gate_v - keepalive_release_v) * 1e3
print keepalive_hyst_mv
.endc
.end
