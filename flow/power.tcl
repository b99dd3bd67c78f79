# Routed counter's power at the typical corner with the activity of a conversion at 7.5 uA:
# clk at 4 MHz, fire at 3.75 MHz (60 pulses a 16 us window), rst_n still, test and mode8 low.
# The activity of every pin comes from a simulation of the routed netlist itself (power_tb.sv
# in Icarus, four whole windows): propagation from the inputs alone gives a register's output
# no activity at all, and a gated clock none either.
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

# the routed netlist in Icarus (the kit's cell models, no timing), in the working folder
set flow_dir [file dirname [file normalize [info script]]]
set kit_verilog [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file delete -force power_tb.vvp power_activity.vcd
write_verilog power_netlist.v
if {[catch {exec iverilog -g2012 -gno-specify -o power_tb.vvp -s power_tb \
              [file join $flow_dir power_tb.sv] power_netlist.v \
              [file join $kit_verilog sg13g2_stdcell.v] [file join $kit_verilog sg13g2_udp.v] \
              2>@1} message]} {
  # the kit's models give warnings on their specify blocks, which are left out
  if {![file exists power_tb.vvp]} {
    puts stderr "power: iverilog failed: [string range $message 0 400]"
    exit 1
  }
}
if {[catch {exec vvp -n power_tb.vvp} sim_log]} {
  puts stderr "power: vvp failed: [string range $sim_log 0 400]"
  exit 1
}
puts $sim_log
if {![regexp {power_tb: (\d+) codes, (\d+) failures} $sim_log -> codes failures] || $failures != 0 || $codes == 0} {
  puts stderr "power: the netlist's simulation failed"
  exit 1
}
read_vcd -scope power_tb/dut power_activity.vcd
report_activity_annotation
report_power -digits 6
