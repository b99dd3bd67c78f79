* orcip_bias
.subckt orcip_bias VDD VSS IBIAS TESTEN IB_OTA IB_CMP IB_OS IB_PKT ITEST
.ends orcip_bias
