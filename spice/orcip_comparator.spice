* Orcip comparator: continuous-time, NMOS pair into a PMOS mirror, then an inverter stage
.subckt orcip_comparator VDD VSS IB INP INN OUT
* bias diode, 1 uA from the bias block
xmb IB IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* tail 2 uA: two units beside the diode
xmt1 tail IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
xmt2 tail IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* input pair: 4 um2 each for 3 sigma offset near 10 mV, weak inversion at 1 uA
xm1 d1 INN tail VSS sg13_lv_nmos w=4u l=1u ng=2
xm2 x INP tail VSS sg13_lv_nmos w=4u l=1u ng=2
* mirror load, long for matching
xm3 d1 d1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
xm4 x d1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
* second stage: PMOS common source into a 1 uA sink, x low pulls y high
xm5 y x VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
xm6 y IB VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* inverter pair to rail-to-rail OUT; small first inverter keeps y's load light
xm7 yb y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm8 yb y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm9 OUT yb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm10 OUT yb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends orcip_comparator
