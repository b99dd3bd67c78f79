// Activity of a conversion for the counter's power report: the routed netlist in Icarus, with
// clk at 4 MHz and fire at 3.75 MHz (a 266.667 ns period, high 136 ns, as in power.tcl), rst_n
// still, test and mode8 low (the 6-bit mode of the specification). After the reset and the first windows, every pin of every cell is dumped for
// four whole windows (64 us, 256 clk cycles and 240 fire pulses), which power.tcl reads with
// read_vcd. Each valid code in the dump must be 60, the pulses of a 16 us window; the last line
// is "power_tb: N codes, M failures".
`timescale 1ns / 1ps

module power_tb;

  localparam real ClkPeriod = 250.0;
  localparam real FirePeriod = 800.0 / 3.0;
  localparam real FireHigh = 136.0;
  localparam int Windows = 4;
  localparam int WindowCycles = 64;

  logic       clk = 1'b1;  // rising edges at whole multiples of 250 ns
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic       mode8 = 1'b0;
  logic       fire = 1'b0;
  wire [11:0] code;
  wire        valid;
  wire        test_en;
  wire        mode8_en;

  orcip_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .test(test),
      .mode8(mode8),
      .fire(fire),
      .code(code),
      .valid(valid),
      .test_en(test_en),
      .mode8_en(mode8_en)
  );

  always #(ClkPeriod / 2.0) clk = ~clk;

  // fire rises at 0 and every FirePeriod after, as the power report's fire clock
  initial begin
    forever begin
      fire = 1'b1;
      #(FireHigh) fire = 1'b0;
      #(FirePeriod - FireHigh);
    end
  end

  int codes = 0, failures = 0;
  bit dumping = 1'b0;

  always @(posedge clk) begin
    if (dumping && valid === 1'b1) begin
      codes++;
      if (code !== 12'd60 || test_en !== 1'b0 || mode8_en !== 1'b0) begin
        failures++;
        $display("FAIL at %t: code %0d, test_en %b, mode8_en %b; 60 in the 6-bit mode expected",
                 $time, code, test_en, mode8_en);
      end
    end
    if (dumping && (valid !== 1'b0 && valid !== 1'b1)) begin
      failures++;
      $display("FAIL at %t: valid is %b", $time, valid);
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // reset released 1 us in, away from the edges of clk
    #1010 rst_n = 1'b1;
    // three windows to settle (the first after the reset gives no code); the dump starts 20 ns
    // after the 192nd rising edge of clk, which is also the 180th of fire
    #(48020 - 1010);
    $dumpfile("power_activity.vcd");
    $dumpvars(0, dut);
    dumping = 1'b1;
    #(Windows * WindowCycles * ClkPeriod);
    $dumpall;
    dumping = 1'b0;
    if (codes != Windows) begin
      failures++;
      $display("FAIL: %0d codes in %0d windows", codes, Windows);
    end
    $display("power_tb: %0d codes, %0d failures", codes, failures);
    $finish;
  end

endmodule
