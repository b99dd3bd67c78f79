* orcip_integrator
.subckt orcip_integrator VDD VSS IB VCM SUM OUT FB

* bias reference, one unit at 1 uA
xmb IB IB NB VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmba NB IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* tail, 16 units
xmt TAIL IB NT VSS sg13_lv_nmos w=128u l=0.5u ng=32
xmta NT IB VSS VSS sg13_lv_nmos w=32u l=1u ng=16

* output sink, 38 units
xms OUT IB NS VSS sg13_lv_nmos w=304u l=0.5u ng=76
xmsa NS IB VSS VSS sg13_lv_nmos w=76u l=1u ng=38

* input pair
xm1 X VCM N1 VSS sg13_lv_nmos w=120u l=0.5u ng=24
xm1a N1 VCM TAIL VSS sg13_lv_nmos w=30u l=1u ng=6
xm2 D2 SUM N2 VSS sg13_lv_nmos w=120u l=0.5u ng=24
xm2a N2 SUM TAIL VSS sg13_lv_nmos w=30u l=1u ng=6

* mirror load
xm3 D2 D2 VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5
xm4 X D2 VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5

* output stage
xm6 OUT X VDD VDD sg13_lv_pmos w=120u l=0.5u ng=24

* compensation
xrz X CZ VSS rppd w=1u l=22u
xcc CZ OUT cap_cmim w=23u l=23u

* feedback capacitor
xcf1 SUM FB cap_cmim w=25.77u l=25.77u
xcf2 SUM FB cap_cmim w=25.77u l=25.77u
xcf3 SUM FB cap_cmim w=25.77u l=25.77u
xcf4 SUM FB cap_cmim w=25.77u l=25.77u
xcf5 SUM FB cap_cmim w=25.77u l=25.77u
xcf6 SUM FB cap_cmim w=25.77u l=25.77u
xcf7 SUM FB cap_cmim w=25.77u l=25.77u
xcf8 SUM FB cap_cmim w=25.77u l=25.77u

.ends orcip_integrator
