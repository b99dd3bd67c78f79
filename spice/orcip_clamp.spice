* Orcip overload clamp: joins OUT to SUM in the rearm gap after a packet that left OUT below VTH
.subckt orcip_clamp VDD VSS IN FIRE SUM OUT TRIG

* OVL: IN latched at FIRE's fall, transparent while FIRE is high; a packet that ends with IN
* still high means the loop cannot keep up
xinv inb IN VDD VSS clamp_inv
xs setn IN FIRE VDD VSS clamp_nand2
xr rstn inb FIRE VDD VSS clamp_nand2
xq ovl setn ovlb VDD VSS clamp_nand2
xqb ovlb rstn ovl VDD VSS clamp_nand2

* the one-shot fires again on IN or OVL, so the clamp cannot stop the retrigger by lifting OUT
xtrig TRIG inb ovlb VDD VSS clamp_nand2

* switch closed while OVL and FIRE is low: exactly the rearm gap, at every corner
xen en ovlb FIRE VDD VSS clamp_nor2
xsw SUM en OUT VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ SUM and OUT sit near 0.5 V: about 2 kOhm at ss, 1.08 V, 0 C
.ends orcip_clamp

.subckt clamp_inv y a VDD VSS
xp y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x n for mid-rail switching
xn y a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small logic
.ends clamp_inv

.subckt clamp_nor2 y a b VDD VSS
xpa mid a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the switch's 20 um of gate
xpb y b mid VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 $ drives the switch's 20 um of gate
xna y a VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ small logic
xnb y b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ small logic
.ends clamp_nor2

.subckt clamp_nand2 y a b VDD VSS
xpa y a VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small logic
xpb y b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ small logic
xna y a mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x for the series pair
xnb mid b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 2x for the series pair
.ends clamp_nand2
