Orcip overload clamp alone: TRIG after IN, and how far OUT recovers towards SUM in a 15 ns rearm gap
xdut vdd 0 in fire sum out trig orcip_clamp
vdd vdd 0 {vdd}

* Cf as in the integrator, eight 1 pF units, top plates on SUM; SUM held at VCM as the OTA
* holds it, OUT left on Cf alone, 0.15 V below SUM as after a packet that ended below VTH
xcf1 sum out cap_cmim w=25.77u l=25.77u
xcf2 sum out cap_cmim w=25.77u l=25.77u
xcf3 sum out cap_cmim w=25.77u l=25.77u
xcf4 sum out cap_cmim w=25.77u l=25.77u
xcf5 sum out cap_cmim w=25.77u l=25.77u
xcf6 sum out cap_cmim w=25.77u l=25.77u
xcf7 sum out cap_cmim w=25.77u l=25.77u
xcf8 sum out cap_cmim w=25.77u l=25.77u
vsum sumsrc 0 {0.55 + 0}
rsum sumsrc sum 100
.ic v(out)=0.40

* comparator (IN) and one-shot (FIRE) stand-ins, 0.5 ns edges through 100 Ohm:
* 0 ns     FIRE high with IN low: the latch starts reset and the switch open
* 300 ns   normal cycle: IN rises, FIRE at 330 ns, IN falls inside the packet at 360 ns
* 700 ns   overload: IN rises, FIRE at 730 ns falls at 870 ns with IN still high; IN falls
*          inside the gap at 875 ns; FIRE rises again at 885 ns, 15 ns after its fall
vin insrc 0 pwl(0 0 300n 0 300.5n {vdd} 360n {vdd} 360.5n 0 700n 0 700.5n {vdd} 875n {vdd} 875.5n 0)
rin insrc in 100
vfire firesrc 0 pwl(0 {vdd} 160n {vdd} 160.5n 0 330n 0 330.5n {vdd} 470n {vdd} 470.5n 0
+ 730n 0 730.5n {vdd} 870n {vdd} 870.5n 0 885n 0 885.5n {vdd} 1000n {vdd} 1000.5n 0)
rfire firesrc fire 100

* load on TRIG: the one-shot's set NAND input, and the route to it
xlp nand trig vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xln nand trig mid 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xlm mid vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwire trig 0 cparasitic c=10f

.save v(in) v(fire) v(trig) v(vdd) v(sum) v(out) v(xdut.en)
.control
tran 0.05n 1100n 0 0.05n
let half = v(vdd)[0] / 2

* normal cycle: TRIG's rise through the inverter, its fall through the latch's reset
meas tran tin_r when v(in)=$&half rise=1 from=290n
meas tran ttrig_r when v(trig)=$&half rise=1 from=290n
meas tran tin_f when v(in)=$&half fall=1 from=290n
meas tran ttrig_f when v(trig)=$&half fall=1 from=290n
* the switch stays open after a normal packet, and OUT stays where it was
meas tran en_normal max v(xdut.en) from=300n to=690n
meas tran out_before find v(out) at=869n
meas tran sum_before find v(sum) at=869n

* overload: OUT and SUM at the end of the gap between FIRE's half crossings
meas tran out_after find v(out) at=885.25n
meas tran sum_after find v(sum) at=885.25n
meas tran ten_r when v(xdut.en)=$&half rise=1 from=860n
meas tran ten_f when v(xdut.en)=$&half fall=1 from=880n
* TRIG holds the one-shot's input high through the gap after IN has fallen
meas tran trig_gap min v(trig) from=871n to=885n

let trig_rise_ns = (ttrig_r - tin_r) * 1e9
let trig_fall_ns = (ttrig_f - tin_f) * 1e9
let trig_delay_ns = trig_rise_ns
if trig_fall_ns > trig_rise_ns
  let trig_delay_ns = trig_fall_ns
end
let gap_start_mv = (sum_before - out_before) * 1e3
let gap_end_mv = (sum_after - out_after) * 1e3
let recovered_pct = 100 * (1 - gap_end_mv / gap_start_mv)
let close_ns = (ten_r - 870.25e-9) * 1e9
let open_ns = (ten_f - 885.25e-9) * 1e9
let en_normal_v = en_normal
let trig_gap_v = trig_gap

if trig_rise_ns > 0 & trig_fall_ns > 0 & gap_start_mv > 100 & gap_end_mv > 0 & en_normal_v < half / 2 & trig_gap_v > half
  print trig_delay_ns
  print trig_rise_ns
  print trig_fall_ns
  print recovered_pct
  print gap_start_mv
  print gap_end_mv
  print close_ns
  print open_ns
  print en_normal_v
  print trig_gap_v
else
  echo Error: the clamp did not latch, switch or trigger as expected
end
.endc
.end
