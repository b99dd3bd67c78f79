Orcip step from rest: zero input with a 3 sigma OTA offset, then 0.5 uA from a window start
.include $ROOT/benches/include/conditions.spice
.include $ROOT/benches/include/counter.spice
.include $ROOT/spice/orcip_core.spice
.param iin=0 tstep=16.0u
xcore vdd vss ibias vcm vrst vref vth iin testen mode8en trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* The OTA's 3 sigma offset of 5.4 mV over the sensor's 1 MOhm draws 5.4 nA out of SUM.
ioffset iin vcm 5.4n

* 0.5 uA from tstep, the start of the second window after reset (the first one given out).
* The counter takes the count that its synchroniser held two clocks before the window end, so
* a window of pulses ends 0.5 us before valid: the second one runs from 16.01 to 32.01 us.
istep vcm iin pwl(0 0 {tstep} 0 {tstep + 1n} 0.5u)

* At zero input the keep-alive leaves OUT between VTH and the top of a packet's step, about
* 0.76 V, and the step finds the loop at its worst where OUT stands at that top. OUT starts
* at 0.80 V and falls by about 40 mV at the keep-alive's rate before tstep.
.ic v(out)=0.80 v(iin)=0.55

.save v(fire) v(out) v(vdd) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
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
meas tran tvalid when v(valid)=$&half rise=1
meas tran out_at_step find v(out) at=16.0u
meas tran first_after_step when v(fire)=$&half rise=1 from=16.0u

let code_first = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)
let window_end_us = tvalid * 1e6
let out_at_step_v = out_at_step
let first_pulse_us = (first_after_step - 16.0e-6) * 1e6
print code_first
print window_end_us
print out_at_step_v
print first_pulse_us
.endc
.end
