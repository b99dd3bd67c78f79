# Orcip window counter constraints
set clk_period 250

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# A fire pulse is high for Tp (110 ns at least) and low for Trearm (15 ns at least), so the
# fastest fire clock has a 125 ns period. Only its rising edge is used.
create_clock -name fire -period 125 -waveform {0 110} [get_ports fire]

# The fire domain's only path into the clk domain is the Gray count, which changes one bit a
# pulse and is sampled by the two-flop synchroniser gray_meta, gray_sync. Its timing comes from
# the code, not from a clock relation.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fire]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# test and mode8 enter the two-flop synchronisers test_sync and mode8_sync. rst_n is asserted and released at any time:
# reset_sync retimes its release for the clk domain, and in the fire domain a release close to
# a fire edge can leave fire_gray at any value, which costs nothing because only differences
# of the count are given out and the window that follows a reset never is. Neither input has a
# clock edge to meet, so each gets a bound of a tenth of the clk period from the pin and no
# hold check.
set_input_delay 0 -clock clk [get_ports {test mode8 rst_n}]
set_input_delay 0 -clock fire -add_delay [get_ports rst_n]
set_max_delay 25 -ignore_clock_latency -from [get_ports {test mode8 rst_n}]
set_false_path -hold -from [get_ports {test mode8 rst_n}]

# The logic that reads code, valid, test_en and mode8_en samples them on the next rising edge of clk.
# We leave it 50 ns of the period for its wiring and setup, and no hold time.
set_output_delay -clock clk -max 50 [get_ports {code[*] valid test_en mode8_en}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid test_en mode8_en}]

# clock gates
# clk_mid, clk_sync and clk_end are each an OR of clk and an inverted enable, launched by rising
# edges of clk (rtl/orcip_counter.sv). OpenSTA infers the gate's check: the enable must settle
# before clk falls at the gate (setup), and must not move before the rising edge that launched it
# has reached the gate (hold). For that hold it paired the enable of one edge with the edge a
# period earlier, which met by 250 ns whatever the delays; a hold multiplier of -1 pairs it with
# its own edge. The enable is the gate's input that no clock reaches. (fire_high_clk is a latch
# and an AND, whose check OpenSTA pairs with the right edges.)
# A gate that is not found stops the flow: without the multiplier its hold check would pass
# by a period whatever the delays.
foreach gated {clk_mid clk_sync clk_end} {
  set nets [get_nets -quiet $gated]
  if {[llength $nets] != 1} {
    error "orcip_counter.sdc: no single net $gated"
  }
  set gate [get_cells -of_objects [get_pins -of_objects $nets -filter "direction == output"]]
  if {[llength $gate] != 1} {
    error "orcip_counter.sdc: no single gate drives $gated"
  }
  set enables 0
  foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[llength [get_property $pin clocks]] == 0} {
      set_multicycle_path -hold -1 -through $pin
      incr enables
    }
  }
  if {$enables != 1} {
    error "orcip_counter.sdc: the gate of $gated has $enables inputs that no clock reaches, one wanted"
  }
}
