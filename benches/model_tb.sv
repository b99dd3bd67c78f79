// Orcip model bench in Icarus: the real-number model of the core (model/orcip_model.sv) with
// the RTL window counter (rtl/orcip_counter.sv) at a 4 MHz clock. One stimulus a run:
//   +stimulus=constant  +iin_a=I  +us=T           a constant current for T us
//   +stimulus=ramp      +windows=W                0 to 8 uA over W windows, one step a clock cycle
//   +stimulus=sine      +windows=W +cycles=M      4 uA + A sin(2 pi M t / (W x 16 us)), with
//                       +amplitude_a=A            one step a clock cycle
// with +trim=CODE and +orcip_params=FILE (the model's parameters). It writes the time of each
// rising edge of FIRE in ns (+fire_file=FILE) and each valid code of the counter, one a line
// (+code_file=FILE).
`timescale 1ns / 1fs

module model_tb;

  localparam real ClockNs = 250.0;
  localparam real WindowNs = 64 * ClockNs;
  localparam real FullScaleA = 8e-6;

  real        i_in;
  logic       clk, rst_n, test, fire, valid, test_en;
  logic [3:0] trim;
  logic [9:0] code;
  real        v_out;

  orcip_model core (.i_in(i_in), .test_en(test_en), .trim(trim), .fire(fire), .v_out(v_out));
  orcip_counter counter (.clk(clk), .rst_n(rst_n), .test(test), .fire(fire), .code(code),
                       .valid(valid), .test_en(test_en));

  string stimulus, fire_path, code_path;
  int    fire_file, code_file, windows, cycles, trim_code;
  real   iin_a, run_us, amplitude_a;
  longint steps;

  initial clk = 1'b0;
  always #(ClockNs / 2) clk = ~clk;

  // the counter leaves reset between clock edges; its first window gives no code
  initial begin
    rst_n = 1'b0;
    #(ClockNs * 2.3) rst_n = 1'b1;
  end

  always @(posedge fire) $fdisplay(fire_file, "%.6f", $realtime);
  always @(posedge clk) if (valid) $fdisplay(code_file, "%0d", code);

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "model_tb: no +trim");
    if (!$value$plusargs("fire_file=%s", fire_path)) $fatal(1, "model_tb: no +fire_file");
    if (!$value$plusargs("code_file=%s", code_path)) $fatal(1, "model_tb: no +code_file");
    fire_file = $fopen(fire_path, "w");
    code_file = $fopen(code_path, "w");
    if (fire_file == 0 || code_file == 0) $fatal(1, "model_tb: cannot write the output files");
    trim = trim_code[3:0];
    test = 1'b0;
    i_in = 0.0;
    if (stimulus == "constant") begin
      if (!$value$plusargs("iin_a=%f", iin_a) || !$value$plusargs("us=%f", run_us))
        $fatal(1, "model_tb: constant needs +iin_a and +us");
      i_in = iin_a;
      #(run_us * 1e3);
    end else if (stimulus == "ramp") begin
      if (!$value$plusargs("windows=%d", windows)) $fatal(1, "model_tb: ramp needs +windows");
      steps = longint'(windows) * 64;
      for (longint k = 0; k < steps; k++) begin
        i_in = FullScaleA * k / steps;
        #(ClockNs);
      end
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("windows=%d", windows) || !$value$plusargs("cycles=%d", cycles) ||
          !$value$plusargs("amplitude_a=%f", amplitude_a))
        $fatal(1, "model_tb: sine needs +windows, +cycles and +amplitude_a");
      steps = longint'(windows) * 64;
      for (longint k = 0; k < steps + 128; k++) begin
        i_in = FullScaleA / 2 + amplitude_a * $sin(2.0 * 3.14159265358979 * cycles * k / steps);
        #(ClockNs);
      end
    end else begin
      $fatal(1, "model_tb: unknown stimulus %s", stimulus);
    end
    $fclose(fire_file);
    $fclose(code_file);
    $finish;
  end

endmodule
