* orcip_integrator
.subckt orcip_integrator VDD VSS IB VCM SUM OUT FB
.ends orcip_integrator
