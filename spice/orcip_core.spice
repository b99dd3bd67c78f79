* Orcip analog core: the six blocks joined, with estimated wire loads between them
.subckt orcip_core VDD VSS IBIAS VCM VRST VREF VTH IIN TESTEN MODE8 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 FIRE OUT
* the keep-alive's gate senses OUT and takes its level from VREF
xbias VDD VSS IBIAS TESTEN MODE8 VREF OUT ib_ota ib_cmp ib_os ib_pkt IIN IIN orcip_bias
* FB joins OUT here; the stability bench breaks the loop between them on its own copy
xint VDD VSS ib_ota VCM IIN OUT OUT orcip_integrator
xcmp VDD VSS ib_cmp VTH OUT cmp orcip_comparator
xos VDD VSS ib_os trig FIRE orcip_oneshot
xpkt VDD VSS ib_pkt FIRE VREF VRST IIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 orcip_packet
* the comparator reaches the one-shot through the overload clamp's OR
xclamp VDD VSS cmp FIRE IIN OUT trig orcip_clamp

* wire loads: membrane and output routes past the array, logic and bias routes
xw1 IIN VSS cparasitic c=60f
xw2 OUT VSS cparasitic c=25f
xw3 cmp VSS cparasitic c=10f
xw4 FIRE VSS cparasitic c=25f
xw5 ib_ota VSS cparasitic c=15f
xw6 ib_cmp VSS cparasitic c=15f
xw7 ib_os VSS cparasitic c=15f
xw8 ib_pkt VSS cparasitic c=15f
.ends orcip_core
