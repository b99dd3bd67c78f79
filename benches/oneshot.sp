Orcip one-shot: pulse width, rearm time, free-running rate, delay, idle current, power-up
xdut vdd 0 ib in fire orcip_oneshot
* The supply rises in 100 ns: from a DC start ngspice can leave the pulse loop on its
* unstable mid-rail balance, drawing 0.3 mA, which a real supply never holds.
vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ib 1u
rib ib 0 1g
* the IB wire from the bias block, as in the stability bench; a bare IB node (device
* capacitance only) stopped the power-up run with 'timestep too small' at node ibb
xwib ib 0 cparasitic c=15f

* comparator stand-in: idle, a 30 ns pulse at 2 us, then held high from 3 to 4.2 us
vin insrc 0 pwl(0 0 2u 0 2.001u {vdd} 2.031u {vdd} 2.032u 0 3u 0 3.001u {vdd} 4.2u {vdd} 4.201u 0)
rin insrc in 100

* packet's first gates on FIRE
xl1n fb fire 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xl1p fb fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2n fc fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xl2p fc fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* power-up: supply and bias ramp 0 to VDD in 10 us, IN low (a) and high (b)
xupa vdda 0 iba 0 firea orcip_oneshot
vdda vdda 0 pwl(0 0 10u {vdd})
iiba vdda iba pwl(0 0 10u 1u)
riba iba 0 1g
xwiba iba 0 cparasitic c=15f
xupb vddb 0 ibb inb fireb orcip_oneshot
vddb vddb 0 pwl(0 0 10u {vdd})
iibb vddb ibb pwl(0 0 10u 1u)
ribb ibb 0 1g
xwibb ibb 0 cparasitic c=15f
rinb vddb inb 100

.save v(vdd) v(in) v(fire) i(vdd) v(firea) v(fireb) v(vdda) v(xupa.armed)
.control
tran 0.1n 12u 0 2n

meas tran vfinal find v(vdd) at=1.5u
let half = vfinal / 2

* single pulse
meas tran tin when v(in)=$&half rise=1 from=1.9u
meas tran trise1 when v(fire)=$&half rise=1 from=1.9u
meas tran tfall1 when v(fire)=$&half fall=1 from=1.9u

* free-running with IN high: first, second and sixth pulse
meas tran trise2 when v(fire)=$&half rise=1 from=2.9u
meas tran tfall2 when v(fire)=$&half fall=1 from=2.9u
meas tran trise3 when v(fire)=$&half rise=2 from=2.9u
meas tran trise7 when v(fire)=$&half rise=6 from=2.9u

* idle, IN low
meas tran iidle avg i(vdd) from=1u to=1.9u

* power-up: (a) low and armed at the end, (b) firing after the ramp
meas tran vfirea find v(firea) at=11.9u
meas tran varmeda find v(xupa.armed) at=11.9u
meas tran tupb1 when v(fireb)=$&half rise=1 from=10.5u
meas tran tupb3 when v(fireb)=$&half rise=3 from=10.5u

let tp_ns = (tfall1 - trise1) * 1e9
let delay_ns = (trise1 - tin) * 1e9
let trearm_ns = (trise3 - tfall2) * 1e9
let spacing_ns = (trise3 - trise2) * 1e9
let rate_mhz = 5 / (trise7 - trise2) / 1e6
let idd_ua = -iidle * 1e6
let startup_rate_mhz = 2 / (tupb3 - tupb1) / 1e6
let startup_low_v = vfirea
let startup_armed_v = varmeda

if tp_ns > 0 & delay_ns > 0 & trearm_ns > 0 & rate_mhz > 0 & idd_ua > 0
  print tp_ns
  print trearm_ns
  print spacing_ns
  print rate_mhz
  print delay_ns
  print idd_ua
else
  echo Error: the one-shot did not fire as expected
end
if startup_low_v < half & startup_armed_v > half & startup_rate_mhz > 0
  print startup_low_v
  print startup_armed_v
  print startup_rate_mhz
else
  echo Error: the one-shot powered up stuck
end
.endc
.end
