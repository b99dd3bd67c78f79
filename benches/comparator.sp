Orcip comparator: delay and trip point on a 1 V/us ramp
xdut vdd 0 ib inp inn out orcip_comparator
vdd vdd 0 {vdd}
iib vdd ib 1u
rib ib 0 1g

* VTH through its 1 kOhm
vth thsrc 0 {0.5 + 0}
rth thsrc inp 1k

* integrator output falling at 1 V/us through the OTA's output resistance
vramp rsrc 0 pwl(0 0.6 50n 0.6 250n 0.4)
rramp rsrc inn 1k

* next stage: the one-shot, with its own 1 uA
xload vdd 0 ibos out fire orcip_oneshot
iibos vdd ibos 1u
ribos ibos 0 1g
xwfire fire 0 cparasitic c=25f

.save v(out) v(inn) v(inp) v(vdd)
.control
tran 0.1n 300n
meas tran tcross when v(inn)=0.5 fall=1
let half = v(vdd)[0] / 2
meas tran tout when v(out)=$&half rise=1
let delay_ns = (tout - tcross) * 1e9
meas tran vtrip find v(inn) at=$&tout
let trip_mv = (vtrip - 0.5) * 1e3
if delay_ns > 0
  print delay_ns
  print trip_mv
else
  echo Error: the comparator did not switch
end
.endc
.end
