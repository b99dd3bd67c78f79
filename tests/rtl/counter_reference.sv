// The window counter as it was before its clocks were gated: every register on clk or fire at
// every edge. Kept as the reference that rtl/orcip_counter.sv must match at its ports, cycle by
// cycle (tests/rtl/counter_gating_tb.sv).
`timescale 1ns / 1ps

module orcip_counter_reference (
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

  function automatic logic [CountBits-1:0] gray_to_binary(input logic [CountBits-1:0] gray);
    logic [CountBits-1:0] binary;
    binary[CountBits-1] = gray[CountBits-1];
    for (int i = CountBits - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // fire domain
  logic [CountBits-1:0] fire_gray;
  logic [CountBits-1:0] fire_binary;

  assign fire_binary = gray_to_binary(fire_gray) + 1'b1;

  always_ff @(posedge fire or negedge rst_n) begin
    if (!rst_n) fire_gray <= '0;
    else fire_gray <= fire_binary ^ (fire_binary >> 1);
  end

  // reset release and synchronisers
  logic [1:0] reset_sync;
  logic       clk_rst_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign clk_rst_n = reset_sync[1];

  logic [CountBits-1:0] gray_meta, gray_sync;
  logic [1:0]           test_sync, mode8_sync;

  always_ff @(posedge clk or negedge clk_rst_n) begin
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

  // window; mode is {mode8, test}, and a mode's full code is its window's last cycle
  logic [11:0]          cycle;
  logic [11:0]          last_cycle;
  logic                 window_end;
  logic [CountBits-1:0] count, previous, delta;
  logic                 primed;
  logic [1:0]           mode, next_mode;

  always_comb begin
    case (mode)
      2'b00: last_cycle = 12'd63;
      2'b01: last_cycle = 12'd1023;
      2'b10: last_cycle = 12'd255;
      default: last_cycle = 12'd4095;
    endcase
  end
  assign next_mode  = {mode8_sync[1], test_sync[1]};
  assign window_end = (cycle == last_cycle);
  assign count      = gray_to_binary(gray_sync);
  assign delta      = count - previous;

  always_ff @(posedge clk or negedge clk_rst_n) begin
    if (!clk_rst_n) begin
      cycle    <= '0;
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
      if (window_end) begin
        cycle    <= '0;
        previous <= count;
        primed   <= (next_mode == mode);
        mode     <= next_mode;
        if (primed) begin
          valid <= 1'b1;
          code  <= (delta > {2'b00, last_cycle}) ? last_cycle : delta[11:0];
        end
      end else begin
        cycle <= cycle + 1'b1;
      end
    end
  end

endmodule
