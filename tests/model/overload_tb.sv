// Orcip model test: the overload sequence of benches/overload.sp on the model alone. 4.0 uA for
// two 16 us windows, +over_a=I for the third, 4.0 uA again for two more; prints the FIRE pulses
// of each window as "window_K = N" and OUT's lowest level as "v_out_min = V".
// Plusargs: +over_a=I (A), +trim=CODE, +orcip_params=FILE.
`timescale 1ns / 1fs

module overload_tb;
  localparam real WindowNs = 16000.0;
  localparam int Windows = 5;

  real        i_in, v_out, over_a, v_min;
  logic       fire;
  logic [5:0] trim;
  int         code, window, pulses[Windows];

  orcip_model core (.i_in(i_in), .test_en(1'b0), .mode8_en(1'b0), .trim(trim), .fire(fire),
                    .v_out(v_out));

  always @(posedge fire) if (window < Windows) pulses[window]++;

  initial begin
    if (!$value$plusargs("over_a=%f", over_a) || !$value$plusargs("trim=%d", code))
      $fatal(1, "overload_tb: needs +over_a and +trim");
    trim = code[5:0];
    v_min = 10.0;
    for (window = 0; window < Windows; window++) begin
      pulses[window] = 0;
      i_in = (window == 2) ? over_a : 4e-6;
      repeat (1600) begin
        #(WindowNs / 1600);
        if (v_out < v_min) v_min = v_out;
      end
    end
    for (int k = 0; k < Windows; k++) $display("window_%0d = %0d", k, pulses[k]);
    $display("v_out_min = %.6f", v_min);
    $finish;
  end
endmodule
