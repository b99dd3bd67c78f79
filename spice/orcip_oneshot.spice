* orcip_oneshot
.subckt orcip_oneshot VDD VSS IB IN FIRE
.ends orcip_oneshot
