Orcip step from rest in 8-bit mode: zero input with a 3 sigma OTA offset, then 0.5 uA from a window start
.include $ROOT/benches/include/conditions.spice
.include $ROOT/benches/include/counter.spice
.include $ROOT/spice/orcip_core.spice
.param iin=0 mode8=1 tstep=80.0u
xcore vdd vss ibias vcm vrst vref vth iin testen mode8en trim0 trim1 trim2 trim3 trim4 trim5 fire out orcip_core

* The OTA's 3 sigma offset of 5.4 mV over the sensor's 1 MOhm draws 5.4 nA out of SUM.
ioffset iin vcm 5.4n

* The counter leaves reset in a 6-bit window; mode8 takes effect at its end (16 us), and the
* first 8-bit window (16 to 80 us) gives no code. 0.5 uA (16 LSB8) from tstep, the start of the
* second 8-bit window, the first one given out: its pulses are counted from 80.01 to 144.01 us.
istep vcm iin pwl(0 0 {tstep} 0 {tstep + 1n} 0.5u)

* At zero input the keep-alive is gated off below its gate (about 0.81 V), so the offset lifts
* OUT to the gate, where it parks: the step finds OUT at its highest. OUT starts at 0.80 V.
.ic v(out)=0.80 v(iin)=0.55

.save v(fire) v(out) v(vdd) v(valid) v(mode8en) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
.control
* steps of at most 1 ns: 2 ns steps flipped the one-shot's latch with no input
tran 2n 145u 0 1n
let half = v(vdd)[0] / 2
meas tran b0 find v(c0) when v(valid)=$&half fall=1
meas tran b1 find v(c1) when v(valid)=$&half fall=1
meas tran b2 find v(c2) when v(valid)=$&half fall=1
meas tran b3 find v(c3) when v(valid)=$&half fall=1
meas tran b4 find v(c4) when v(valid)=$&half fall=1
meas tran b5 find v(c5) when v(valid)=$&half fall=1
meas tran b6 find v(c6) when v(valid)=$&half fall=1
meas tran b7 find v(c7) when v(valid)=$&half fall=1
meas tran m8 find v(mode8en) when v(valid)=$&half fall=1
meas tran tvalid when v(valid)=$&half rise=1
meas tran out_at_step find v(out) at=80.0u
meas tran first_after_step when v(fire)=$&half rise=1 from=80.0u

let code8_first = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half) + 64 * (b6 gt half) + 128 * (b7 gt half)
let mode8_of_code = m8 gt half
let window_end_us = tvalid * 1e6
let out_at_step_v = out_at_step
let first_pulse_us = (first_after_step - 80.0e-6) * 1e6
print code8_first
print mode8_of_code
print window_end_us
print out_at_step_v
print first_pulse_us
.endc
.end
