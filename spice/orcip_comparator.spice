* orcip_comparator
.subckt orcip_comparator VDD VSS IB INP INN OUT
.ends orcip_comparator
