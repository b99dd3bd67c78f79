* orcip_packet
.subckt orcip_packet VDD VSS IB FIRE VREF VRST SUM TRIM0 TRIM1 TRIM2 TRIM3
.ends orcip_packet
