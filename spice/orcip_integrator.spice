* orcip_integrator
.subckt orcip_integrator VDD VSS IB VCM SUM OUT FB

* The kit's NMOS has an Early voltage of only 1 to 2 V even at L = 4 um, so every NMOS
* current path is a self-cascode, a long bottom device under a wide top device on the same
* gate with 8 times its W/L. That lifts the Early voltage to about 5 V with no cascode bias.

* bias reference, one unit of 1 uA
xmref IB IB REFMID VSS sg13_lv_nmos w=8u l=0.5u ng=2
xmrefb REFMID IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* IB decoupling, 0.94 pF
* The sink's gate-drain overlap throws each 0.25 V output step onto IB, and IB's slow
* recovery left a 30 ns settling tail. This cap keeps the bump small.
xcdec IB VSS cap_cmim w=25u l=25u

* tail, 16 units
xmtail TAIL IB TAILMID VSS sg13_lv_nmos w=128u l=0.5u ng=32
xmtailb TAILMID IB VSS VSS sg13_lv_nmos w=32u l=1u ng=16

* output sink, 36 units, about 38 uA
xmsink OUT IB SINKMID VSS sg13_lv_nmos w=288u l=0.5u ng=72
xmsinkb SINKMID IB VSS VSS sg13_lv_nmos w=72u l=1u ng=36

* input pair, weak inversion (gm/Id 24 at 8 uA), 30 um2 bottom devices for offset
xmp STAGE1 VCM PMID VSS sg13_lv_nmos w=120u l=0.5u ng=24
xmpb PMID VCM TAIL VSS sg13_lv_nmos w=30u l=1u ng=6
xmn MIRROR SUM NMID VSS sg13_lv_nmos w=120u l=0.5u ng=24
xmnb NMID SUM TAIL VSS sg13_lv_nmos w=30u l=1u ng=6

* mirror load, diode on the SUM side so that SUM is the inverting input
xmmd MIRROR MIRROR VDD VDD sg13_lv_pmos w=18u l=0.35u ng=4
xmmo STAGE1 MIRROR VDD VDD sg13_lv_pmos w=18u l=0.35u ng=4

* output stage, 19 fingers against the mirror's 4 to match its current density
* at 38 uA; L = 0.35 um keeps STAGE1's capacitance low
xmout OUT STAGE1 VDD VDD sg13_lv_pmos w=85.5u l=0.35u ng=19

* Miller compensation, 0.80 pF, bottom plate on OUT
* Rz of about 6.8 kOhm puts the zero in the left half plane, near the output pole.
xrz STAGE1 ZERO VSS rppd w=1u l=26u
xcc ZERO OUT cap_cmim w=23u l=23u

* feedback capacitor, 8 equal units of 1.00 pF
xcf1 SUM FB cap_cmim w=25.77u l=25.77u
xcf2 SUM FB cap_cmim w=25.77u l=25.77u
xcf3 SUM FB cap_cmim w=25.77u l=25.77u
xcf4 SUM FB cap_cmim w=25.77u l=25.77u
xcf5 SUM FB cap_cmim w=25.77u l=25.77u
xcf6 SUM FB cap_cmim w=25.77u l=25.77u
xcf7 SUM FB cap_cmim w=25.77u l=25.77u
xcf8 SUM FB cap_cmim w=25.77u l=25.77u

.ends orcip_integrator
