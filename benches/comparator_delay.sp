Orcip comparator alone: offset, and delay on a 1 V/us ramp, loaded by the one-shot's input gate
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

* next stage: the NAND input of the one-shot, and the route to it
xlp nand out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xln nand out mid 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xlm mid vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
xwire out 0 cparasitic c=10f

.save v(out) v(inn) v(inp) v(vdd)
.control
* trip point from a slow sweep, so that the delay below is the comparator's own and its
* offset, which only moves OUT's band, is a figure of its own
dc vramp 0.45 0.55 0.0002
let half = v(vdd)[0] / 2
meas dc vtrip when v(out)=$&half cross=1
set trip = $&vtrip
set switch = $&half

tran 0.1n 300n
meas tran tcross when v(inn)=$trip fall=1
meas tran tout when v(out)=$switch rise=1
let delay_ns = (tout - tcross) * 1e9
let offset_mv = ($trip - 0.5) * 1e3
if delay_ns > 0
  print delay_ns
  print offset_mv
else
  echo Error: the comparator did not switch
end
.endc
.end
