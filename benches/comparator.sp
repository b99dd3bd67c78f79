Orcip comparator: delay and trip point on a 1 V/us ramp, loaded as in the core by the clamp and the one-shot
xdut vdd 0 ib inp inn out orcip_comparator
vdd vdd 0 {vdd}
iib vdd ib 1u
rib ib 0 1g

* VTH through its 1 kOhm
vth thsrc 0 {0.5 + 0}
rth thsrc inp 1k

* integrator output falling at 1 V/us through the OTA's output resistance, after 400 ns at
* rest: the one-shot's latch leaves the operating point undecided and may fire once at the
* start, which is over (Tp and Trearm) by 200 ns
vramp rsrc 0 pwl(0 0.6 400n 0.6 600n 0.4)
rramp rsrc inn 1k

* next stages as in the core: the clamp takes the comparator's output and passes it on TRIG to
* the one-shot, whose FIRE returns to the clamp; the clamp's switch sits between the falling
* integrator output and SUM at VCM, and closes only after a packet that ends below VTH, after
* the delay is measured
xclamp vdd 0 out fire sum inn trig orcip_clamp
vsum sumsrc 0 {0.55 + 0}
rsum sumsrc sum 100
xos vdd 0 ibos trig fire orcip_oneshot
iibos vdd ibos 1u
ribos ibos 0 1g
xwout out 0 cparasitic c=10f
xwfire fire 0 cparasitic c=25f

.save v(out) v(inn) v(inp) v(vdd) v(fire)
.control
tran 0.1n 650n
meas tran tcross when v(inn)=0.5 fall=1
let half = v(vdd)[0] / 2
meas tran tout when v(out)=$&half rise=1 td=300n
meas tran tfire when v(fire)=$&half rise=1 td=300n
let delay_ns = (tout - tcross) * 1e9
* from the crossing of VTH to FIRE's rise, through the clamp's gates and the one-shot
let fire_ns = (tfire - tcross) * 1e9
meas tran vtrip find v(inn) at=$&tout
let trip_mv = (vtrip - 0.5) * 1e3
if delay_ns > 0 & fire_ns > delay_ns
  print delay_ns
  print fire_ns
  print trip_mv
else
  echo Error: the comparator did not switch
end
.endc
.end
