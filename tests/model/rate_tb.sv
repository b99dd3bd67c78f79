// Orcip model test: the model alone at a constant current. Prints the FIRE rate over pulses
// 3 to 13 and OUT at the end of the run, as "rate_mhz = X", "pulses = N" and "v_out = V".
// Plusargs: +iin_a=I (A), +test=0|1, +trim=CODE, +us=T (run length), +orcip_params=FILE, and
// +mode8=1 for the 8-bit mode (0 when left out).
`timescale 1ns / 1fs

module rate_tb;
  real        i_in, v_out, iin_a, run_us;
  logic       test_en, mode8_en, fire;
  logic [5:0] trim;
  int         pulses, test, code, mode8;
  real        t3, t13;

  orcip_model core (.i_in(i_in), .test_en(test_en), .mode8_en(mode8_en), .trim(trim), .fire(fire), .v_out(v_out));

  always @(posedge fire) begin
    pulses++;
    if (pulses == 3) t3 = $realtime;
    if (pulses == 13) t13 = $realtime;
  end

  initial begin
    if (!$value$plusargs("iin_a=%f", iin_a) || !$value$plusargs("test=%d", test) ||
        !$value$plusargs("trim=%d", code) || !$value$plusargs("us=%f", run_us))
      $fatal(1, "rate_tb: needs +iin_a, +test, +trim and +us");
    if (!$value$plusargs("mode8=%d", mode8)) mode8 = 0;
    pulses = 0;
    i_in = iin_a;
    test_en = (test != 0);
    mode8_en = (mode8 != 0);
    trim = code[5:0];
    #(run_us * 1e3);
    // an attoampere more brings OUT up to date: the model moves v_out only at its events
    i_in = i_in + 1e-18;
    #1;
    if (pulses >= 13) $display("rate_mhz = %.6f", 10.0 / (t13 - t3) * 1e3);
    $display("pulses = %0d", pulses);
    $display("v_out = %.6f", v_out);
    $finish;
  end
endmodule
