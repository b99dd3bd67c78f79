// Orcip real-number model of the analog core, written on the integrator's output OUT.
//
// Every parameter is measured at one corner by the model bench (scripts/model_bench.py) and
// read from a file of "name value" lines in SI units, named by +orcip_params=FILE (or by the
// parameter PARAMS). A missing file, a missing, repeated or unknown name, or a line that does
// not read as a name and a number stops the simulation with $fatal.
//
// Membrane (integrator):  dV_OUT/dt = -(I_in + I_off + I_keep + TESTEN * I_test) / Cf
//   I_in   sensor current into IIN (positive lowers OUT)
//   I_off  the membrane's own current with no packets (OTA offset across the sensor's 1 MOhm,
//          switch leakage), from the integrator and packet with the sensor load
//   I_keep the bias block's keep-alive into SUM; I_test its test current
//   OUT stays between the integrator's swing limits out_min_v and out_max_v.
// Comparator: goes high td_cmp after OUT falls below VTH.
// One-shot: FIRE rises td_os after the comparator goes high, stays high Tp, then low for at
//   least Trearm; with its input still high at the end of Trearm it fires again (level
//   retrigger).
// Packet: each FIRE pulse adds Q_eff(trim) / Cf to OUT as Q_eff (1 - exp(-t / tau)); the
//   rest of Q_eff is in when FIRE falls. Q_eff already holds the charge lost through the
//   sensor's 1 MOhm while SUM moves, as it was measured with the sensor at the rate of 7.5 uA.
`timescale 1ns / 1fs

module orcip_model #(
    parameter string PARAMS = ""
) (
    input  real        i_in,     // A into IIN
    input  logic       test_en,  // TESTEN
    input  logic [3:0] trim,     // TRIM3..TRIM0
    output logic       fire,     // FIRE
    output real        v_out     // OUT, V
);

  // ---- parameters, read at time 0 ----------------------------------------------------------
  localparam int NumNamed = 13;
  localparam int NumParams = NumNamed + 16;
  real cf_f, vth_v, out_min_v, out_max_v, out_start_v;
  real i_off_a, i_keep_a, i_test_a;
  real td_cmp_s, td_os_s, tp_s, trearm_s, tau_s;
  real q_eff_c[16];  // charge of one packet at each trim code, C

  // the parameters in the order of the file's check: 13 named ones, then q_eff_0 to q_eff_15
  function automatic string name_of(input int index);
    case (index)
      0: return "cf_f";
      1: return "vth_v";
      2: return "out_min_v";
      3: return "out_max_v";
      4: return "out_start_v";
      5: return "i_off_a";
      6: return "i_keep_a";
      7: return "i_test_a";
      8: return "td_cmp_s";
      9: return "td_os_s";
      10: return "tp_s";
      11: return "trearm_s";
      12: return "tau_s";
      default: return $sformatf("q_eff_%0d", index - NumNamed);
    endcase
  endfunction

  function automatic int param_index(input string name);
    for (int i = 0; i < NumParams; i++) if (name == name_of(i)) return i;
    return -1;
  endfunction

  task automatic read_params;
    string path, line, name;
    int file, index;
    real value;
    real p[NumParams];
    bit given[NumParams];
    if (!$value$plusargs("orcip_params=%s", path)) path = PARAMS;
    if (path == "") $fatal(1, "orcip_model: no parameter file (+orcip_params=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "orcip_model: cannot open the parameter file %s", path);
    for (int i = 0; i < NumParams; i++) given[i] = 1'b0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      name = "";
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "orcip_model: %s: cannot read the line '%s'", path, line);
      index = param_index(name);
      if (index < 0) $fatal(1, "orcip_model: %s: unknown parameter %s", path, name);
      if (given[index]) $fatal(1, "orcip_model: %s: parameter %s given twice", path, name);
      given[index] = 1'b1;
      p[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < NumParams; i++)
      if (!given[i])
        $fatal(1, "orcip_model: %s: parameter %s is missing", path, name_of(i));
    cf_f = p[0]; vth_v = p[1]; out_min_v = p[2]; out_max_v = p[3]; out_start_v = p[4];
    i_off_a = p[5]; i_keep_a = p[6]; i_test_a = p[7];
    td_cmp_s = p[8]; td_os_s = p[9]; tp_s = p[10]; trearm_s = p[11]; tau_s = p[12];
    for (int code = 0; code < 16; code++) q_eff_c[code] = p[NumNamed + code];
    if (cf_f <= 0 || tp_s <= 0 || trearm_s <= 0 || tau_s <= 0 || td_cmp_s < 0 || td_os_s < 0 ||
        out_max_v <= out_min_v)
      $fatal(1, "orcip_model: %s: a capacitance, time or swing is not positive", path);
  endtask

  // ---- membrane ------------------------------------------------------------------------------
  real    t_last_s = -1.0;  // time of the last update of v_out; negative until the parameters are in
  real    i_net_a;      // net current that lowers OUT, held since t_last_s
  real    t_packet_s;   // FIRE's rise of the running packet
  real    q_packet_c;   // its whole charge
  real    q_done_c;     // its charge already in
  bit     packet_on;
  event   inputs_moved;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real net_current();
    return i_in + i_off_a + i_keep_a + (test_en === 1'b1 ? i_test_a : 0.0);
  endfunction

  // brings v_out from t_last_s up to now: the input's ramp, the packet's charge, the rails
  task automatic advance;
    real t, q;
    t = now_s();
    v_out = v_out - i_net_a * (t - t_last_s) / cf_f;
    if (packet_on) begin
      if (t >= t_packet_s + tp_s) q = q_packet_c;
      else q = q_packet_c * (1.0 - $exp(-(t - t_packet_s) / tau_s));
      v_out = v_out + (q - q_done_c) / cf_f;
      q_done_c = q;
    end
    if (v_out < out_min_v) v_out = out_min_v;
    if (v_out > out_max_v) v_out = out_max_v;
    t_last_s = t;
  endtask

  always @(i_in or test_en) begin
    if (t_last_s >= 0) begin
      advance();
      i_net_a = net_current();
      ->inputs_moved;
    end
  end

  // ---- comparator, one-shot and packet -------------------------------------------------------
  initial begin
    real wait_s;
    bit crossed, waited;
    fire = 1'b0;
    packet_on = 1'b0;
    read_params();
    v_out = out_start_v;
    t_last_s = now_s();
    i_net_a = net_current();
    forever begin
      // comparator: OUT falls linearly between packets; wait until it is below VTH
      crossed = (v_out < vth_v);
      waited = 1'b0;
      while (!crossed) begin
        waited = 1'b1;
        if (i_net_a > 0) begin
          wait_s = (v_out - vth_v) * cf_f / i_net_a;
          fork : crossing
            #(wait_s * 1e9) crossed = 1'b1;
            @(inputs_moved);
          join_any
          disable crossing;
        end else begin
          @(inputs_moved);
        end
        advance();
        if (v_out < vth_v) crossed = 1'b1;
      end
      // a comparator that rose after the rearm (or at the start) fires td_cmp + td_os later;
      // with OUT already below VTH at the rearm (level retrigger) it fires td_os later (a
      // crossing less than td_cmp before the rearm is taken as a comparator already high)
      if (waited || !packet_on) #(td_cmp_s * 1e9);
      #(td_os_s * 1e9);
      // packet
      advance();
      fire = 1'b1;
      packet_on = 1'b1;
      t_packet_s = now_s();
      q_packet_c = q_eff_c[trim];
      q_done_c = 0.0;
      #(tp_s * 1e9);
      advance();
      fire = 1'b0;
      #(trearm_s * 1e9);
      advance();
    end
  end

endmodule
