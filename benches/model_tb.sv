// Orcip model bench in Icarus: the real-number model of the core (model/orcip_model.sv) with
// the RTL window counter (rtl/orcip_counter.sv) at a 4 MHz clock. One stimulus a run:
//   +stimulus=constant  +iin_a=I  +us=T           a constant current for T us
//   +stimulus=ramp      +windows=W                0 to 8 uA over W windows of the mode, one step
//                                                 a clock cycle
//   +stimulus=sine      +windows=W +cycles=M      4 uA + A sin(2 pi M t / (W windows)), with
//                       +amplitude_a=A            one step a clock cycle, for W + 2 windows, so
//                                                 that W valid codes follow the first window
// with +trim=CODE, +orcip_params=FILE (the model's parameters) and +mode8=1 for the 8-bit mode
// (a window of 256 clock cycles; 0 when left out). It writes the time of each
// rising edge of FIRE in ns (+fire_file=FILE) and each valid code of the counter, one a line
// of the run's mode (+code_file=FILE).
`timescale 1ns / 1fs

module model_tb;

  localparam real ClockNs = 250.0;
  localparam real FullScaleA = 8e-6;

  real         i_in;
  logic        clk, rst_n, test, mode8, fire, valid, test_en, mode8_en;
  logic [5:0]  trim;
  logic [11:0] code;
  real         v_out;

  orcip_model core (.i_in(i_in), .test_en(test_en), .mode8_en(mode8_en), .trim(trim), .fire(fire),
                    .v_out(v_out));
  orcip_counter counter (.clk(clk), .rst_n(rst_n), .test(test), .mode8(mode8), .fire(fire),
                         .code(code), .valid(valid), .test_en(test_en), .mode8_en(mode8_en));

  string stimulus, fire_path, code_path;
  int    fire_file, code_file, windows, cycles, trim_code, mode8_arg, cycles_a_window;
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
  // a code counted in the other mode (the first windows after reset) is left out
  always @(posedge clk) if (valid && mode8_en == mode8) $fdisplay(code_file, "%0d", code);

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "model_tb: no +stimulus");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "model_tb: no +trim");
    if (!$value$plusargs("fire_file=%s", fire_path)) $fatal(1, "model_tb: no +fire_file");
    if (!$value$plusargs("code_file=%s", code_path)) $fatal(1, "model_tb: no +code_file");
    fire_file = $fopen(fire_path, "w");
    code_file = $fopen(code_path, "w");
    if (fire_file == 0 || code_file == 0) $fatal(1, "model_tb: cannot write the output files");
    if (!$value$plusargs("mode8=%d", mode8_arg)) mode8_arg = 0;
    trim = trim_code[5:0];
    test = 1'b0;
    mode8 = (mode8_arg != 0);
    cycles_a_window = mode8 ? 256 : 64;
    i_in = 0.0;
    if (stimulus == "constant") begin
      if (!$value$plusargs("iin_a=%f", iin_a) || !$value$plusargs("us=%f", run_us))
        $fatal(1, "model_tb: constant needs +iin_a and +us");
      i_in = iin_a;
      #(run_us * 1e3);
    end else if (stimulus == "ramp") begin
      if (!$value$plusargs("windows=%d", windows)) $fatal(1, "model_tb: ramp needs +windows");
      steps = longint'(windows) * cycles_a_window;
      for (longint k = 0; k < steps; k++) begin
        i_in = FullScaleA * k / steps;
        #(ClockNs);
      end
    end else if (stimulus == "sine") begin
      if (!$value$plusargs("windows=%d", windows) || !$value$plusargs("cycles=%d", cycles) ||
          !$value$plusargs("amplitude_a=%f", amplitude_a))
        $fatal(1, "model_tb: sine needs +windows, +cycles and +amplitude_a");
      steps = longint'(windows) * cycles_a_window;
      for (longint k = 0; k < steps + 2 * cycles_a_window + 128; k++) begin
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
