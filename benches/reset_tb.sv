// Orcip reset test of the window counter (rtl/orcip_counter.sv). Eight counters start from
// power-up (every register unknown) with their inputs at known levels: clk at 4 MHz; test 0 or 1;
// mode8 0 or 1; fire low or running at 2 MHz with 140 ns pulses. rst_n is high, goes low for 2.6
// cycles after 4 cycles, and rises between clock edges. At each falling clock edge from the
// release on, for Samples cycles (past the first code of every counter, which in 8-bit test mode
// comes after a 6-bit window and two 8-bit test windows), each bit of code, valid, test_en and
// mode8_en that is X or Z is counted, in all eight counters. The first unknown sample of each
// counter prints a line, and each counter with unknown bits its total; the last line printed is
// "unknown_outputs = N".
`timescale 1ns / 1ps

module reset_tb;

  localparam real ClockNs = 250.0;
  localparam int Counters = 8;
  localparam int Samples = 64 + 2 * 4096 + 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic fire_running = 1'b0;
  logic [Counters-1:0] test, mode8, fire, valid, test_en, mode8_en;
  logic [11:0] code[Counters];

  always #(ClockNs / 2) clk = ~clk;

  // fire: 140 ns high every 500 ns, from 37 ns
  initial begin
    #37;
    forever begin
      fire_running = 1'b1;
      #140 fire_running = 1'b0;
      #360;
    end
  end

  // counter k: test = k[0], mode8 = k[1], fire running if k[2]
  for (genvar k = 0; k < Counters; k++) begin : counters
    assign test[k] = k[0];
    assign mode8[k] = k[1];
    assign fire[k] = k[2] ? fire_running : 1'b0;
    orcip_counter dut (.clk(clk), .rst_n(rst_n), .test(test[k]), .mode8(mode8[k]), .fire(fire[k]),
                       .code(code[k]), .valid(valid[k]), .test_en(test_en[k]),
                       .mode8_en(mode8_en[k]));
  end

  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [14:0] outputs);
    int count = 0;
    for (int b = 0; b < 15; b++) if ($isunknown(outputs[b])) count++;
    return count;
  endfunction

  initial begin
    int bits;
    int unknown_of[Counters];
    string fire_level[Counters];
    for (int k = 0; k < Counters; k++) begin
      unknown_of[k] = 0;
      fire_level[k] = "low";
      if (k / 4) fire_level[k] = "running";
    end
    #(ClockNs * 4.1) rst_n = 1'b0;
    #(ClockNs * 2.6) rst_n = 1'b1;
    for (int edge_number = 1; edge_number <= Samples; edge_number++) begin
      @(negedge clk);
      for (int k = 0; k < Counters; k++) begin
        bits = unknown_bits({code[k], valid[k], test_en[k], mode8_en[k]});
        if (bits > 0 && unknown_of[k] == 0)
          $display("unknown: test %0d, mode8 %0d, fire %s, falling edge %0d after the release: %s",
                   k % 2, (k / 2) % 2, fire_level[k], edge_number,
                   $sformatf("code %b valid %b test_en %b mode8_en %b", code[k], valid[k],
                             test_en[k], mode8_en[k]));
        unknown_of[k] += bits;
      end
    end
    for (int k = 0; k < Counters; k++) begin
      if (unknown_of[k] > 0)
        $display("unknown: test %0d, mode8 %0d, fire %s: %0d unknown output bits in %0d cycles",
                 k % 2, (k / 2) % 2, fire_level[k], unknown_of[k], Samples);
      unknown_outputs += unknown_of[k];
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
