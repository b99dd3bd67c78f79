// Mode changes of the window counter: every valid code must carry the mode of the window it
// counted. Fire runs at 2 MHz and at 3 MHz; test mode and the 8-bit mode are entered and left in
// mid-window and at a window end, each pin alone and both together.
`timescale 1ns / 1ps

module counter_modes_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic        mode8 = 1'b0;
  logic        fire = 1'b0;
  logic [11:0] code;
  logic        valid;
  logic        test_en;
  logic        mode8_en;

  orcip_counter dut (.clk, .rst_n, .test, .mode8, .fire, .code, .valid, .test_en, .mode8_en);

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

  // checks on every valid code; codes[m] counts those of mode m = {mode8, test}
  int checks = 0, failures = 0;
  int codes[4] = '{0, 0, 0, 0};

  // the count of a window of mode {m8, t}: 64, 256, 1024 or 4096 cycles of 250 ns
  function automatic int expected(input logic m8, input logic t);
    return int'(real'(64 << (2 * m8 + 4 * t)) * 250.0 / period_ns + 0.5);
  endfunction

  always @(posedge clk) begin
    if (valid) begin
      checks++;
      codes[{mode8_en, test_en}]++;
      if (code < expected(mode8_en, test_en) - 1 || code > expected(mode8_en, test_en) + 1) begin
        failures++;
        $display("FAIL at %t: code %0d with test_en %0b mode8_en %0b, %0d expected at a %0.1f ns period",
                 $time, code, test_en, mode8_en, expected(mode8_en, test_en), period_ns);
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

  // enters mode {m8, t} from the 6-bit mode in mid-window and leaves it at a window end, then
  // enters it at a window end and leaves it in mid-window
  task automatic enter_and_leave(input logic m8, input logic t);
    #8000 {mode8, test} = {m8, t};
    windows(3);
    @(negedge clk) {mode8, test} = 2'b00;
    windows(3);
    @(negedge clk) {mode8, test} = {m8, t};
    windows(2);
    #(64.0 * 250.0 * (1 << (2 * m8 + 4 * t)) / 2) {mode8, test} = 2'b00;
    windows(3);
  endtask

  task automatic run(input real period);
    period_ns = period;
    reset_pulse();
    windows(3);
    enter_and_leave(1'b0, 1'b1);
    enter_and_leave(1'b1, 1'b0);
    enter_and_leave(1'b1, 1'b1);
    // from the 8-bit mode to 6-bit test mode, both pins at once
    @(negedge clk) {mode8, test} = 2'b10;
    windows(2);
    #30000 {mode8, test} = 2'b01;
    windows(2);
    @(negedge clk) {mode8, test} = 2'b00;
    windows(2);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    run(500.0);
    run(333.3333);
    $display("counter_modes: %0d checks, %0d 6-bit, %0d 6-bit test, %0d 8-bit and %0d 8-bit test codes, %0d failures",
             checks, codes[0], codes[1], codes[2], codes[3], failures);
    if (codes[0] < 10 || codes[1] < 8 || codes[2] < 8 || codes[3] < 8)
      $display("FAIL: too few codes of one mode");
    $finish;
  end

endmodule
