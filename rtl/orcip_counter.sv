// Orcip window counter.
// A 14-bit Gray counter advances on every rising edge of fire, so a sample taken in the clock
// domain sees at most one bit in motion; 1024 us at the fastest spacing of 125 ns holds 8192
// pulses, which the 14-bit count holds without wrapping (R8). At each window end we take the
// difference of the synchronised count from the one at the last window end, and give it out
// saturated to the mode's full code with valid high for a cycle:
//   mode      test mode8  window (clk cycles)  code
//   6-bit      0    0       64                 0 to 63
//   6-bit test 1    0     1024                 0 to 1023
//   8-bit      0    1      256                 0 to 255
//   8-bit test 1    1     4096                 0 to 4095
// Nothing is cleared between windows, so the residue of a pulse that straddles a window end is
// carried into the next code. The test and mode8 pins obey the same rules (R13): each passes a
// two-flop synchroniser, a change takes effect at a window end, the window that follows a change
// of either (and the first after reset) gives no code, and test_en and mode8_en follow one cycle
// after the window end, so that the valid code of the last window before a change still goes
// out with the mode it was counted in.
//
// Power: a register takes a clock edge only where it can change. The upper bits of the Gray
// count take one pulse in eight; of the window position, two bits take every edge and four one
// edge in four, and the count of blocks one edge in 64; the synchronisers take the two edges before a window end, and the window's
// results the window end and the edge after it (see "clock gates").
`timescale 1ns / 1ps

module orcip_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic        mode8,
    input  logic        fire,
    output logic [11:0] code,
    output logic        valid,
    output logic        test_en,
    output logic        mode8_en
);

  localparam int CountBits = 14;

  // the last cycle of a window, counted from 0, which is also the mode's full code
  localparam logic [11:0] NormalLast = 12'd63;
  localparam logic [11:0] TestLast = 12'd1023;
  localparam logic [11:0] Mode8Last = 12'd255;
  localparam logic [11:0] Test8Last = 12'd4095;

  // the window's last cycle of a mode {mode8, test}
  function automatic logic [11:0] last_of(input logic [1:0] of_mode);
    case (of_mode)
      2'b01:   return TestLast;
      2'b10:   return Mode8Last;
      2'b11:   return Test8Last;
      default: return NormalLast;
    endcase
  endfunction

  function automatic logic [CountBits-1:0] gray_to_binary(input logic [CountBits-1:0] gray);
    logic [CountBits-1:0] binary;
    binary[CountBits-1] = gray[CountBits-1];
    for (int i = CountBits - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // fire domain
  // The low FireLowBits of the Gray count take every pulse. The upper bits can change only on the
  // pulse that carries out of the low ones (their binary value all ones), one pulse in eight, and
  // take only those: a latch, open while fire is low, holds the carry through the pulse, and an
  // AND passes that pulse alone. The carry settles within a few ns of a rising edge, while fire is
  // high (110 ns at least), and fire is low for 15 ns at least, so the gated clock has no
  // glitch. The carry depends on the upper bits themselves (through the binary value), which the
  // latch, unlike a plain gate, keeps out of a timing loop. On any pulse one bit changes, so the
  // sample in the clk domain still sees at most one bit in motion.
  localparam int FireLowBits = 3;

  logic [FireLowBits-1:0]         fire_low;
  logic [CountBits-1:FireLowBits] fire_high;
  logic [CountBits-1:0]           fire_gray, fire_binary, fire_next_binary, fire_next;
  logic                           fire_carry, fire_carry_held, fire_high_clk;

  assign fire_gray        = {fire_high, fire_low};
  assign fire_binary      = gray_to_binary(fire_gray);
  assign fire_next_binary = fire_binary + 1'b1;
  assign fire_next        = fire_next_binary ^ (fire_next_binary >> 1);
  assign fire_carry       = &fire_binary[FireLowBits-1:0];

  always_latch begin
    if (!fire) fire_carry_held = fire_carry;
  end

  assign fire_high_clk = fire & fire_carry_held;

  always_ff @(posedge fire or negedge rst_n) begin
    if (!rst_n) fire_low <= '0;
    else fire_low <= fire_next[FireLowBits-1:0];
  end

  always_ff @(posedge fire_high_clk or negedge rst_n) begin
    if (!rst_n) fire_high <= '0;
    else fire_high <= fire_next[CountBits-1:FireLowBits];
  end

  // window position
  // A window is made of 64-cycle blocks: position counts the cycles of a block up to 63, and
  // blocks_left the blocks that follow the running one (0 in 6-bit mode, 3 to 0 in 8-bit mode,
  // 15 to 0 in 6-bit test mode, 63 to 0 in 8-bit test mode). The window ends at position 63 of
  // its last block. A window end starts the next window at position 63 - last[5:0] (0 for every
  // length) with last[11:6] blocks to follow, after the mode that the same edge sets; a reset
  // starts it as a 6-bit window.
  logic [1:0]  mode, next_mode;  // {mode8, test} of the running window, and of the next
  logic [11:0] last, next_last;
  logic [1:0]  cycle_low;
  logic [5:2]  cycle_mid;
  logic [5:0]  position, start, next_start;
  logic [5:0]  blocks_left;
  logic        window_end;
  logic        clk_rst_n;

  assign last       = last_of(mode);
  assign next_last  = last_of(next_mode);
  assign start      = ~last[5:0];
  assign next_start = ~next_last[5:0];
  assign position   = {cycle_mid, cycle_low};
  assign window_end = (position == 6'd63) && (blocks_left == '0);

  // clock gates on clk
  // A gate is an OR of clk and its inverted enable, with no latch. Every register behind an
  // enable takes a rising edge of clk (or of a gate on clk), so the enable moves only just after a
  // rising edge, while clk is high and holds the gate's output high; it has settled long before
  // clk falls half a period later, and holds through the low half. The gated clock so falls with
  // clk and rises at the next edge only if its enable is high, with no glitch: a gate passes the
  // rising edge that ends the cycle in which its enable is high. No enable depends on a register
  // behind its own gate, so no timing loop runs through a gate. An asynchronous reset can move an
  // enable while clk is low, but only through the registers it resets, and every register behind
  // a gate is held by the same reset then (reset_sync by rst_n, the others by clk_rst_n, which
  // falls with reset_sync).
  //   clk_mid:  the carries out of the two low bits of position (every window end is one);
  //   clk_sync: the two edges before a window end, for the synchronisers;
  //   clk_end:  the edges that end a block (the window end among them) and the edges that follow
  //             them, for blocks_left, the window's results and the reset release; position is
  //             held at start while reset, so the gate passes every edge then.
  // keep: each gate is a two-input OR of clk and its enable, not merged into the enable's logic
  (* keep *) logic en_mid, en_sync, en_end;
  logic clk_mid, clk_sync, clk_end;

  assign en_mid  = (cycle_low == 2'd3);
  assign en_sync = (blocks_left == '0) && (position == 6'd61 || position == 6'd62);
  assign en_end  = (position == 6'd63) || (position == start);

  assign clk_mid  = clk | ~en_mid;
  assign clk_sync = clk | ~en_sync;
  assign clk_end  = clk | ~en_end;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) cycle_low <= NormalLast[1:0] ^ 2'b11;
    else if (window_end) cycle_low <= next_start[1:0];
    else cycle_low <= cycle_low + 1'b1;
  end

  always_ff @(posedge clk_mid or negedge clk_rst_n) begin
    if (!clk_rst_n) cycle_mid <= NormalLast[5:2] ^ 4'hf;
    else if (window_end) cycle_mid <= next_start[5:2];
    else cycle_mid <= cycle_mid + 1'b1;
  end

  // reset release
  logic [1:0] reset_sync;

  always_ff @(posedge clk_end or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign clk_rst_n = reset_sync[1];

  // synchronisers
  // Two flops each, clocked only at the two edges before a window end: the first samples the
  // count, test and mode8 two edges before the window end, the second takes that sample one full
  // period later, and the window end reads the second.
  logic [CountBits-1:0] gray_meta, gray_sync;
  logic [1:0]           test_sync, mode8_sync;

  always_ff @(posedge clk_sync or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      test_sync <= 2'b00;
      mode8_sync <= 2'b00;
    end else begin
      gray_meta <= fire_gray;
      gray_sync <= gray_meta;
      test_sync <= {test_sync[0], test};
      mode8_sync <= {mode8_sync[0], mode8};
    end
  end

  assign next_mode = {mode8_sync[1], test_sync[1]};

  // window end
  logic [CountBits-1:0] count, previous, delta;
  logic                 primed;

  assign count = gray_to_binary(gray_sync);
  assign delta = count - previous;

  always_ff @(posedge clk_end or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      blocks_left <= NormalLast[11:6];
      previous <= '0;
      primed   <= 1'b0;
      mode     <= 2'b00;
      test_en  <= 1'b0;
      mode8_en <= 1'b0;
      code     <= '0;
      valid    <= 1'b0;
    end else begin
      valid    <= 1'b0;
      test_en  <= mode[0];
      mode8_en <= mode[1];
      if (window_end) blocks_left <= next_last[11:6];
      else if (position == 6'd63) blocks_left <= blocks_left - 1'b1;
      if (window_end) begin
        previous <= count;
        // The window that follows a reset or a change of either mode pin is not given out: its
        // start was not a window end of the same mode.
        primed   <= (next_mode == mode);
        mode     <= next_mode;
        // the full code of a mode is its window's last cycle
        if (primed) begin
          valid <= 1'b1;
          code  <= (delta > {2'b00, last}) ? last : delta[11:0];
        end
      end
    end
  end

endmodule
