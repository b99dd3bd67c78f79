// The gated window counter (rtl/orcip_counter.sv) against the ungated reference
// (tests/rtl/counter_reference.sv), both driven by the same inputs: their code, valid, test_en
// and mode8_en must agree at every falling clk edge, 1 ns after every rising one and 1 ns after
// every change of rst_n, from the first reset on. The inputs are drawn from fixed seeds, in
// segments:
//   fire: still low, or pulses 110 to 170 ns high and 15 ns to 3 us low (from the fastest rate
//         to none), either at a fixed spacing or with every spacing drawn anew;
//   test and mode8: a mode drawn anew for 5 to 20 of its windows (2.5 to 6 in test mode),
//         changed at random times, some in mid-window, some close after a clock edge, one pin
//         or both (together or apart);
//   rst_n: now and then a low pulse of 10 ns to 3 cycles, released at a random time.
// No input changes exactly at a clk edge (the two designs would race there, not differ).
// The last line is "counter_gating: N checks, V valid codes (T in 6-bit test mode, E in 8-bit mode,
// F in 8-bit test mode, S saturated), R resets, M mismatches".
`timescale 1ns / 1ps

module counter_gating_tb;

  localparam real ClockNs = 250.0;
  localparam int Cycles = 200000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic        mode8 = 1'b0;
  logic        fire = 1'b0;
  logic [11:0] code, code_ref;
  logic        valid, valid_ref, test_en, test_en_ref, mode8_en, mode8_en_ref;

  orcip_counter dut (.clk, .rst_n, .test, .mode8, .fire, .code, .valid, .test_en, .mode8_en);
  orcip_counter_reference ref_counter (.clk, .rst_n, .test, .mode8, .fire, .code(code_ref),
                                       .valid(valid_ref), .test_en(test_en_ref),
                                       .mode8_en(mode8_en_ref));

  always #(ClockNs / 2) clk = ~clk;

  int seed_fire = 11, seed_test = 23, seed_reset = 37, seed_mode8 = 41;

  // a time in ns between low and high, in steps of a millionth of the span
  task automatic draw(inout int seed, input real low, input real high, output real value);
    value = low + (high - low) * real'($unsigned($random(seed)) % 1000000) / 1000000.0;
  endtask

  // waits, if needed, until the time is at least 1 ns from a clk edge

  task automatic away_from_edges;
    real phase;
    phase = $realtime - ClockNs / 2 * $floor($realtime / (ClockNs / 2));
    if (phase < 1.0) #(1.0 - phase + 0.001);
    else if (phase > ClockNs / 2 - 1.0) #(ClockNs / 2 - phase + 1.001);
  endtask

  // fire: segments of 20 to 400 us
  initial begin
    real segment_end, high, low, span;
    int kind;
    forever begin
      draw(seed_fire, 20000.0, 400000.0, span);
      segment_end = $realtime + span;
      kind = $unsigned($random(seed_fire)) % 4;
      draw(seed_fire, 110.0, 170.0, high);
      case (kind)
        0: low = 15.0;                                   // fastest
        1: draw(seed_fire, 15.0, 400.0, low);            // fixed spacing
        default: low = 0.0;                              // drawn anew, or still
      endcase
      if (kind == 3) #(span);
      while (kind != 3 && $realtime < segment_end) begin
        away_from_edges();
        fire = 1'b1;
        #(high);
        away_from_edges();
        fire = 1'b0;
        if (kind == 2) begin
          draw(seed_fire, 15.0, 3000.0, low);
          draw(seed_fire, 110.0, 170.0, high);
        end
        #(low);
      end
    end
  end

  // test and mode8: segments, each in a mode {mode8, test} drawn anew (possibly the same; 6-bit
  // 3 in 8, 6-bit test 1 in 8, 8-bit 2 in 8, 8-bit test 2 in 8), held for 5 to 20 windows of it
  // (2.5 to 6 in the test modes); where both pins change, the second follows the first
  // after 0 to 1.5 clk cycles (at the same time, in the same cycle or in the next)
  initial begin
    real wait_ns;
    int next;
    forever begin
      next = $unsigned($random(seed_test)) % 8;
      next = (next < 3) ? 0 : (next < 4) ? 1 : (next < 6) ? 2 : 3;
      if ($unsigned($random(seed_test)) % 2) begin
        draw(seed_test, 1.5, 20.0, wait_ns);
        @(posedge clk) #(wait_ns);
      end
      away_from_edges();
      if (next[0] != test && next[1] != mode8) begin
        draw(seed_mode8, 0.0, 1.5 * ClockNs, wait_ns);
        if ($unsigned($random(seed_mode8)) % 2) begin
          test = next[0];
          #(wait_ns);
          away_from_edges();
          mode8 = next[1];
        end else begin
          mode8 = next[1];
          #(wait_ns);
          away_from_edges();
          test = next[0];
        end
      end else begin
        test = next[0];
        mode8 = next[1];
      end
      if (next[0]) draw(seed_test, 2.5, 6.0, wait_ns);
      else draw(seed_test, 5.0, 20.0, wait_ns);
      #(wait_ns * ClockNs * (64 << (2 * next[1] + 4 * next[0])));
    end
  end

  // rst_n: a pulse every 1 to 5 ms, the first at 1 us
  int resets = 0;
  initial begin
    real wait_ns;
    #1001 rst_n = 1'b0;
    #600.5 rst_n = 1'b1;
    resets++;
    forever begin
      draw(seed_reset, 1000000.0, 5000000.0, wait_ns);
      #(wait_ns);
      away_from_edges();
      rst_n = 1'b0;
      draw(seed_reset, 10.0, 3.0 * ClockNs, wait_ns);
      #(wait_ns);
      away_from_edges();
      rst_n = 1'b1;
      resets++;
    end
  end

  // checks
  int checks = 0, mismatches = 0, valid_codes = 0, test_codes = 0, mode8_codes = 0, test8_codes = 0;
  int saturated = 0;
  bit started = 1'b0;

  task automatic compare(input string when);
    if (!started) return;
    checks++;
    if ({code, valid, test_en, mode8_en} !== {code_ref, valid_ref, test_en_ref, mode8_en_ref}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("FAIL at %t (%s): code %0d valid %b test_en %b mode8_en %b, reference code %0d valid %b test_en %b mode8_en %b",
                 $realtime, when, code, valid, test_en, mode8_en, code_ref, valid_ref, test_en_ref,
                 mode8_en_ref);
    end
  endtask

  always @(negedge clk) compare("falling edge");
  always @(posedge clk) begin
    #1 compare("after a rising edge");
  end
  always @(rst_n) begin
    if (!rst_n) started = 1'b1;
    #1 compare("after rst_n");
  end

  always @(negedge clk) begin
    if (started && valid_ref === 1'b1) begin
      valid_codes++;
      case ({mode8_en_ref, test_en_ref})
        2'b01: test_codes++;
        2'b10: mode8_codes++;
        2'b11: test8_codes++;
        default: ;
      endcase
      if (code_ref == (12'd64 << (2 * mode8_en_ref + 4 * test_en_ref)) - 1) saturated++;
    end
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    repeat (Cycles) @(posedge clk);
    #10;
    $display("counter_gating: %0d checks, %0d valid codes (%0d in 6-bit test mode, %0d in 8-bit mode, %0d in 8-bit test mode, %0d saturated), %0d resets, %0d mismatches",
             checks, valid_codes, test_codes, mode8_codes, test8_codes, saturated, resets,
             mismatches);
    $finish;
  end

endmodule
