# Routed counter's power at the typical corner with the activity of a conversion at 7.5 uA:
# clk at 4 MHz, fire at 3.75 MHz (60 pulses a 16 us window), rst_n and test still
foreach name {ORCIP_LIB ORCIP_ODB ORCIP_SPEF ORCIP_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "power: $name is not set"
    exit 1
  }
}
set_thread_count 1

read_liberty $::env(ORCIP_LIB)
read_db $::env(ORCIP_ODB)
read_sdc $::env(ORCIP_SDC)
# the timing constraint's fire clock is the fastest legal one (125 ns); a conversion at
# 7.5 uA fires every 266.7 ns
create_clock -name fire -period 266.667 -waveform {0 136} [get_ports fire]
set_propagated_clock [all_clocks]
read_spef $::env(ORCIP_SPEF)
set_power_activity -input -activity 0
report_power -digits 6
