// Orcip real-number model of the analog core, written on the integrator's output OUT.
//
// Every parameter is measured at one corner by the model bench (scripts/model_bench.py) and
// read from a file of "name value" lines in SI units, named by +orcip_params=FILE (or by the
// parameter PARAMS). A missing file, a missing, repeated or unknown name, or a line that does
// not read as a name and a number stops the simulation with $fatal.
//
// Membrane (integrator):  dV_OUT/dt = -(I_in + I_off + TESTEN * I_test + keep * I_keep) / Cf
//   I_in   sensor current into IIN (positive lowers OUT)
//   I_off  every current into SUM with no packet, no test current and the keep-alive off:
//          the OTA's offset across the sensor's 1 MOhm, the switches' and junctions' leakage,
//          the test current's and the keep-alive's leakage when off
//   I_keep the bias block's keep-alive into SUM; I_test its test current
//   keep   1 in 6-bit mode; in 8-bit mode (MODE8_EN) 1 only while OUT is above the gate
//          keep_gate_v, so that OUT parks at the gate when the input is zero or reversed
//   OUT stays between the integrator's swing limits out_min_v and out_max_v.
// Comparator: goes high td_cmp after OUT falls below VTH.
// One-shot: FIRE rises td_os after the comparator goes high, stays high Tp, then low for at
//   least Trearm; with its input still high at the end of Trearm it fires again (level
//   retrigger).
// Packet: each FIRE pulse adds Q_eff(trim) / Cf to OUT as Q_eff (1 - exp(-t / tau)); the
//   rest of Q_eff is in when FIRE falls. Q_eff already holds the charge lost through the
//   sensor's 1 MOhm while SUM moves, as it was measured with the sensor at the rate of 7.5 uA.
// Clamp: a packet that ends with OUT still below VTH sets the overload latch; through the
//   rearm gap that follows, the switch joins OUT to SUM (sum_v) with time constant
//   tau_clamp, and the one-shot fires again at the gap's end whatever the comparator says.
`timescale 1ns / 1fs

module orcip_model #(
    parameter string PARAMS = ""
) (
    input  real        i_in,      // A into IIN
    input  logic       test_en,   // TESTEN
    input  logic       mode8_en,  // MODE8
    input  logic [5:0] trim,      // TRIM5..TRIM0
    output logic       fire,      // FIRE
    output real        v_out      // OUT, V
);

  // ---- parameters, read at time 0 ----------------------------------------------------------
  localparam int Codes = 64;
  localparam int NumNamed = 16;
  localparam int NumParams = NumNamed + Codes;
  real cf_f, vth_v, out_min_v, out_max_v, out_start_v;
  real i_off_a, i_keep_a, keep_gate_v, i_test_a;
  real td_cmp_s, td_os_s, tp_s, trearm_s, tau_s, sum_v, tau_clamp_s;
  real q_eff_c[Codes];  // charge of one packet at each trim code, C

  // the parameters in the order of the file's check: the named ones, then q_eff_0 to q_eff_63
  function automatic string name_of(input int index);
    case (index)
      0: return "cf_f";
      1: return "vth_v";
      2: return "out_min_v";
      3: return "out_max_v";
      4: return "out_start_v";
      5: return "i_off_a";
      6: return "i_keep_a";
      7: return "keep_gate_v";
      8: return "i_test_a";
      9: return "td_cmp_s";
      10: return "td_os_s";
      11: return "tp_s";
      12: return "trearm_s";
      13: return "tau_s";
      14: return "sum_v";
      15: return "tau_clamp_s";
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
    i_off_a = p[5]; i_keep_a = p[6]; keep_gate_v = p[7]; i_test_a = p[8];
    td_cmp_s = p[9]; td_os_s = p[10]; tp_s = p[11]; trearm_s = p[12]; tau_s = p[13];
    sum_v = p[14]; tau_clamp_s = p[15];
    for (int code = 0; code < Codes; code++) q_eff_c[code] = p[NumNamed + code];
    if (cf_f <= 0 || tp_s <= 0 || trearm_s <= 0 || tau_s <= 0 || tau_clamp_s <= 0 ||
        td_cmp_s < 0 || td_os_s < 0 || out_max_v <= out_min_v)
      $fatal(1, "orcip_model: %s: a capacitance, time or swing is not positive", path);
  endtask

  // ---- membrane ------------------------------------------------------------------------------
  real    t_last_s = -1.0;  // time of the last update of v_out; negative until the parameters are in
  real    i_base_a;     // current that lowers OUT, keep-alive left out, held since t_last_s
  bit     gated;        // 8-bit mode: the keep-alive flows only above keep_gate_v
  real    t_packet_s;   // FIRE's rise of the running packet
  real    q_packet_c;   // its whole charge
  real    q_done_c;     // its charge already in
  bit     packet_on;
  event   inputs_moved;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  function automatic real base_current();
    return i_in + i_off_a + (test_en === 1'b1 ? i_test_a : 0.0);
  endfunction

  // OUT after dt from v with the keep-alive as the mode sets it: in 8-bit mode the keep-alive
  // adds to the base current above the gate, and holds OUT at the gate where it outweighs a
  // reversed base current
  function automatic real ramp(input real v, input real dt);
    real t_gate;
    if (!gated) return v - (i_base_a + i_keep_a) * dt / cf_f;
    if (v > keep_gate_v) begin
      if (i_base_a + i_keep_a <= 0) return v - (i_base_a + i_keep_a) * dt / cf_f;
      t_gate = (v - keep_gate_v) * cf_f / (i_base_a + i_keep_a);
      if (dt <= t_gate) return v - (i_base_a + i_keep_a) * dt / cf_f;
      v = keep_gate_v;
      dt = dt - t_gate;
    end
    if (i_base_a >= 0) return v - i_base_a * dt / cf_f;
    t_gate = (keep_gate_v - v) * cf_f / -i_base_a;
    if (dt <= t_gate) return v - i_base_a * dt / cf_f;
    if (i_base_a + i_keep_a >= 0) return keep_gate_v;
    return keep_gate_v - (i_base_a + i_keep_a) * (dt - t_gate) / cf_f;
  endfunction

  // time for OUT to fall from v to VTH with no packet, or a negative number for never
  function automatic real time_to_threshold(input real v);
    real t_gate;
    t_gate = 0.0;
    if (!gated) return (i_base_a + i_keep_a > 0) ? (v - vth_v) * cf_f / (i_base_a + i_keep_a) : -1.0;
    if (v > keep_gate_v) begin
      if (i_base_a + i_keep_a <= 0) return -1.0;
      t_gate = (v - keep_gate_v) * cf_f / (i_base_a + i_keep_a);
      v = keep_gate_v;
    end
    if (i_base_a <= 0) return -1.0;
    return t_gate + (v - vth_v) * cf_f / i_base_a;
  endfunction

  // brings v_out from t_last_s up to now: the input's ramp, the packet's charge, the rails
  task automatic advance;
    real t, q;
    t = now_s();
    v_out = ramp(v_out, t - t_last_s);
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

  always @(i_in or test_en or mode8_en) begin
    if (t_last_s >= 0) begin
      advance();
      i_base_a = base_current();
      gated = (mode8_en === 1'b1);
      ->inputs_moved;
    end
  end

  // ---- comparator, one-shot, packet and clamp ------------------------------------------------
  initial begin
    real wait_s, v_inf;
    bit crossed, waited, clamped;
    fire = 1'b0;
    packet_on = 1'b0;
    clamped = 1'b0;
    read_params();
    v_out = out_start_v;
    t_last_s = now_s();
    i_base_a = base_current();
    gated = (mode8_en === 1'b1);
    forever begin
      // comparator: OUT falls between packets; wait until it is below VTH. The clamp's latch
      // holds the one-shot's input high, as a comparator that never fell.
      crossed = (v_out < vth_v) || clamped;
      waited = 1'b0;
      while (!crossed) begin
        waited = 1'b1;
        wait_s = time_to_threshold(v_out);
        if (wait_s >= 0) begin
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
      // the clamp latches the comparator at FIRE's fall; while set, the rearm gap pulls OUT
      // towards SUM: dV/dt = -I / Cf - (V - V_SUM) / tau_clamp
      clamped = (v_out < vth_v);
      #(trearm_s * 1e9);
      if (clamped) begin
        v_inf = sum_v - (i_base_a + (gated ? 0.0 : i_keep_a)) * tau_clamp_s / cf_f;
        v_out = v_inf + (v_out - v_inf) * $exp(-(now_s() - t_last_s) / tau_clamp_s);
        if (v_out < out_min_v) v_out = out_min_v;
        if (v_out > out_max_v) v_out = out_max_v;
        t_last_s = now_s();
      end else begin
        advance();
      end
    end
  end

endmodule
