// Mode changes of the window counter: every valid code must carry the mode of the window it
// counted. Fire runs at 2 MHz and at 3 MHz; test mode is entered and left in mid-window and
// at a window end.
`timescale 1ns / 1ps

module counter_modes_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test = 1'b0;
  logic       fire = 1'b0;
  logic [9:0] code;
  logic       valid;
  logic       test_en;

  orcip_counter dut (.clk, .rst_n, .test, .fire, .code, .valid, .test_en);

  always #125 clk = ~clk;

  // fire: 140 ns pulses at the current period
  real period_ns = 500.0;
  initial begin
    #37;
    forever begin
      fire = 1'b1;
      #140 fire = 1'b0;
      #(period_ns - 140.0);
    end
  end

  // checks on every valid code
  int checks = 0, failures = 0, normal_codes = 0, test_codes = 0;

  function automatic int expected(input logic mode);
    return int'(real'(mode ? 1024 : 64) * 250.0 / period_ns + 0.5);
  endfunction

  always @(posedge clk) begin
    if (valid) begin
      checks++;
      if (test_en) test_codes++;
      else normal_codes++;
      if (code < expected(test_en) - 1 || code > expected(test_en) + 1) begin
        failures++;
        $display("FAIL at %t: code %0d with test_en %0b, %0d expected at a %0.1f ns period",
                 $time, code, test_en, expected(test_en), period_ns);
      end
    end
  end

  task automatic windows(input int count);
    repeat (count) @(posedge valid);
  endtask

  task automatic reset_pulse;
    rst_n = 1'b0;
    #300 rst_n = 1'b1;
  endtask

  task automatic run(input real period);
    period_ns = period;
    reset_pulse();
    windows(3);

    // enter in mid-window, leave at a window end
    #8000 test = 1'b1;
    windows(4);
    @(negedge clk) test = 1'b0;
    windows(3);

    // enter at a window end, leave in mid-window
    @(negedge clk) test = 1'b1;
    windows(3);
    #100000 test = 1'b0;
    windows(3);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    run(500.0);
    run(333.3333);
    $display("counter_modes: %0d checks, %0d normal and %0d test codes, %0d failures",
             checks, normal_codes, test_codes, failures);
    if (normal_codes < 10 || test_codes < 8) $display("FAIL: too few codes of one mode");
    $finish;
  end

endmodule
