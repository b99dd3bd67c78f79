Orcip one-shot alone: pulse width, rearm time, spacing and delay, short enough for mismatch samples
xdut vdd 0 ib in fire orcip_oneshot
* the supply rises in 100 ns, as in the one-shot bench, so the pulse loop starts at rest
vdd vdd 0 pwl(0 0 100n {vdd})
iib vdd ib 1u
rib ib 0 1g
xwib ib 0 cparasitic c=15f

* comparator stand-in: a 30 ns pulse at 400 ns, then held high from 800 ns to 1.6 us
vin insrc 0 pwl(0 0 400n 0 401n {vdd} 431n {vdd} 432n 0 800n 0 801n {vdd} 1.6u {vdd} 1.601u 0)
rin insrc in 100

* packet's first gates on FIRE
xl1n fb fire 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xl1p fb fire vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xl2n fc fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xl2p fc fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xwfire fire 0 cparasitic c=25f

.save v(vdd) v(in) v(fire)
.control
tran 0.1n 1.7u 0 2n
meas tran vfinal find v(vdd) at=350n
let half = vfinal / 2
meas tran tin when v(in)=$&half rise=1 from=390n
meas tran trise1 when v(fire)=$&half rise=1 from=390n
meas tran tfall1 when v(fire)=$&half fall=1 from=390n
meas tran trise2 when v(fire)=$&half rise=1 from=790n
meas tran tfall2 when v(fire)=$&half fall=1 from=790n
meas tran trise3 when v(fire)=$&half rise=2 from=790n
let tp_ns = (tfall1 - trise1) * 1e9
let trearm_ns = (trise3 - tfall2) * 1e9
let spacing_ns = (trise3 - trise2) * 1e9
let delay_ns = (trise1 - tin) * 1e9
if tp_ns > 0 & trearm_ns > 0 & delay_ns > 0
  print tp_ns
  print trearm_ns
  print spacing_ns
  print delay_ns
else
  echo Error: the one-shot did not fire as expected
end
.endc
.end
