// Orcip logic bench: the real-number model of the core (model/orcip_model.sv) with the RTL window
// counter (rtl/orcip_counter.sv) at a 4 MHz clock, checked every clock cycle against the window
// rules of the architecture, kept here as a reference:
//   - the mode is {mode8, test}: a window is 64 cycles in the 6-bit mode, 1024 in 6-bit test
//     mode, 256 in the 8-bit mode and 4096 in 8-bit test mode; the test and mode8 pins reach the
//     window logic through two-flop synchronisers and take effect at the window end that follows;
//   - the first window after a reset or after a change of either pin gives no code; every other
//     window end gives one cycle of valid with the code;
//   - test_en and mode8_en are the mode of the running window, and in the valid cycle the mode of
//     the window that the code counted;
//   - a code is floor(N) or ceil(N), with
//     N = (I_in + I_off + I_keep + TESTEN x I_test) x window / Q_eff,
//     saturated to the window's length less one (63, 1023, 255, 4095); in the 8-bit mode the
//     keep-alive is gated off while OUT runs in its band, so I_keep is left out there (the bench
//     never leaves the 8-bit mode at zero current with no test current, where OUT would park at
//     the gate); since the residue is carried, the codes of K windows in a row add up to K x N
//     within 1.
// The reference learns one thing from the counter: its release latency after rst_n rises (at most
// MaxReleaseCycles), from the first code after each reset; from then on every window end is
// known to the cycle.
//
// One run a parameter file: +orcip_params=FILE (read by the model, and here for the expected
// codes) with +suite=nominal (codes at constant currents, saturation, mode changes, test mode,
// resets, each in both sizes of window) or +suite=fastest (the shortest pulse spacing, R8, in
// 6-bit test mode and in 8-bit test mode, where a window holds 8192 pulses). Each failed check prints a line
// "FAIL case: check: detail"; the last line printed is "failures = N".
`timescale 1ns / 1fs

module logic_tb;

  localparam real ClockNs = 250.0;
  localparam int NormalCycles = 64;
  localparam int LongestCycles = 4096;  // the 8-bit test window
  localparam int SyncCycles = 2;        // test and mode8 are sampled at a window end as they were
                                        // 2 edges before
  localparam int MaxReleaseCycles = 4;  // the counter's own release after rst_n rises, at most
  // A code is checked for its value only if I_in and TESTEN were still from MarginCycles before
  // its window began: the count is sampled 2 cycles late, and after the 20 uA cases OUT leaves
  // its lower rail within 1 us (a few packets at the one-shot's rate).
  localparam int MarginCycles = 8;
  localparam int MaxCycles = 400000;    // whole run, 100 ms
  localparam int Trim = 32;             // mid code of the 6-bit trim

  real         i_in;
  logic        clk, rst_n, test, mode8, fire, valid, test_en, mode8_en;
  logic [5:0]  trim;
  logic [11:0] code;
  real         v_out;

  orcip_model core (.i_in(i_in), .test_en(test_en), .mode8_en(mode8_en), .trim(trim), .fire(fire),
                    .v_out(v_out));
  orcip_counter counter (.clk(clk), .rst_n(rst_n), .test(test), .mode8(mode8), .fire(fire),
                         .code(code), .valid(valid), .test_en(test_en), .mode8_en(mode8_en));

  // a mode is {mode8, test}: 0 6-bit, 1 6-bit test, 2 8-bit, 3 8-bit test
  function automatic int cycles_of(input bit [1:0] mode);
    return NormalCycles << (2 * mode[1] + 4 * mode[0]);
  endfunction

  function automatic string mode_name(input bit [1:0] mode);
    case (mode)
      2'd0: return "6-bit";
      2'd1: return "6-bit test";
      2'd2: return "8-bit";
      default: return "8-bit test";
    endcase
  endfunction

  initial clk = 1'b0;
  always #(ClockNs / 2) clk = ~clk;

  // ---- the model's parameters that the expected codes need, from the model's own file ----------
  real q_eff_c, i_off_a, i_keep_a, i_test_a, tp_s, trearm_s, td_cmp_s, td_os_s;

  task automatic read_params;
    string path, line, name;
    int file;
    bit [7:0] found;
    real value;
    if (!$value$plusargs("orcip_params=%s", path)) $fatal(1, "logic_tb: no +orcip_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open the parameter file %s", path);
    found = '0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2)
        $fatal(1, "logic_tb: %s: cannot read the line '%s'", path, line);
      if (name == $sformatf("q_eff_%0d", Trim)) begin q_eff_c = value; found[0] = 1'b1; end
      else if (name == "i_off_a") begin i_off_a = value; found[1] = 1'b1; end
      else if (name == "i_keep_a") begin i_keep_a = value; found[2] = 1'b1; end
      else if (name == "i_test_a") begin i_test_a = value; found[3] = 1'b1; end
      else if (name == "tp_s") begin tp_s = value; found[4] = 1'b1; end
      else if (name == "trearm_s") begin trearm_s = value; found[5] = 1'b1; end
      else if (name == "td_cmp_s") begin td_cmp_s = value; found[6] = 1'b1; end
      else if (name == "td_os_s") begin td_os_s = value; found[7] = 1'b1; end
    end
    $fclose(file);
    if (found != 8'hff) $fatal(1, "logic_tb: %s lacks a parameter that the bench needs", path);
    if (q_eff_c <= 0.0) $fatal(1, "logic_tb: %s: q_eff_%0d is not positive", path, Trim);
  endtask

  // ---- failures and cases ----------------------------------------------------------------------
  int    failures = 0;
  string case_name = "start";
  int    case_codes, case_checked, case_longest_run, case_latency;
  int    case_of[4];                 // codes of each mode
  int    case_low[4], case_high[4];  // lowest and highest code checked for its value, each mode
  int    case_pulses[4];             // fewest FIRE pulses in a window of each mode whose code was
                                     // checked
  real   case_spacing_ns;            // shortest FIRE spacing in the case
  int    codes_of[4] = '{0, 0, 0, 0};  // codes so far, by the mode of their window

  task automatic fail(input string check, input string detail);
    failures++;
    $display("FAIL %s: %s: %s", case_name, check, detail);
  endtask

  // ---- history of the inputs of the membrane current: i_in, TESTEN and MODE8 -------------------
  // value now and before its last change; time of its last change and of the one before (ns)
  real in_now = 0.0, in_before = 0.0, in_since = 0.0, in_since_before = 0.0;
  bit  en_now = 1'b0, en_before = 1'b0;
  real en_since = 0.0, en_since_before = 0.0;
  bit  m8_now = 1'b0, m8_before = 1'b0;
  real m8_since = 0.0, m8_since_before = 0.0;

  always @(i_in) begin
    in_before = in_now;
    in_since_before = in_since;
    in_now = i_in;
    in_since = $realtime;
  end

  always @(test_en) begin
    en_before = en_now;
    en_since_before = en_since;
    en_now = (test_en === 1'b1);
    en_since = $realtime;
  end

  always @(mode8_en) begin
    m8_before = m8_now;
    m8_since_before = m8_since;
    m8_now = (mode8_en === 1'b1);
    m8_since = $realtime;
  end

  // net current into the membrane at t (ns), for t no earlier than a cycle before the last change;
  // the keep-alive is gated off in the 8-bit mode
  function automatic real net_at(input real t);
    real current;
    bit  enabled, gated;
    current = (t >= in_since) ? in_now : in_before;
    enabled = (t >= en_since) ? en_now : en_before;
    gated = (t >= m8_since) ? m8_now : m8_before;
    return current + i_off_a + (gated ? 0.0 : i_keep_a) + (enabled ? i_test_a : 0.0);
  endfunction

  // whether i_in, TESTEN and MODE8 were still from t0 to t1 (ns), t1 at most a cycle ago
  function automatic bit still(input real t0, input real t1);
    real last_in, last_en, last_m8;
    last_in = (in_since <= t1) ? in_since : in_since_before;
    last_en = (en_since <= t1) ? en_since : en_since_before;
    last_m8 = (m8_since <= t1) ? m8_since : m8_since_before;
    return last_in <= t0 && last_en <= t0 && last_m8 <= t0;
  endfunction

  // Counts a window can hold: lo to hi for N. Below the one-shot's rate it is the charge balance,
  // floor(N) to ceil(N). With the input at 1.5 times that rate or more, OUT stays on its lower
  // rail and FIRE retriggers each Tp + Trearm + td_os; lo is taken at the slower spacing with the
  // comparator's delay. In between, the bench asks no value (known = 0).
  task automatic expected_range(input real n, input int cycles, input int full,
                                output bit known, output int lo, output int hi);
    real window_s, n_fast, n_slow;
    window_s = cycles * ClockNs * 1e-9;
    n_fast = window_s / (tp_s + trearm_s + td_os_s);
    n_slow = window_s / (tp_s + trearm_s + td_cmp_s + td_os_s);
    if (n < n_slow) begin
      lo = int'($floor(n));
      hi = int'($ceil(n));
    end else if (n >= 1.5 * n_slow) begin
      lo = int'($floor(n_slow));
      hi = int'($ceil(n_fast));
    end else begin
      known = 1'b0;
      return;
    end
    if (lo > full) lo = full;
    if (hi > full) hi = full;
    known = 1'b1;
  endtask

  // ---- runs of codes: K windows in a row at one N add up to K x N within 1 ----------------------
  int  run_count = 0, run_sum = 0;
  real run_n, run_end_ns;

  task automatic close_run;
    if (run_count >= 2 && (run_sum - run_count * run_n > 1.0 + 1e-9 ||
                           run_count * run_n - run_sum > 1.0 + 1e-9))
      fail("sum of codes", $sformatf("%0d windows in a row add up to %0d, K x N = %.3f",
                                     run_count, run_sum, run_count * run_n));
    if (run_count > case_longest_run) case_longest_run = run_count;
    run_count = 0;
    run_sum = 0;
  endtask

  task automatic add_to_run(input real n, input real start_ns, input real end_ns, input int value);
    if (run_count > 0 &&
        (n != run_n || start_ns - run_end_ns > 1e-3 || run_end_ns - start_ns > 1e-3))
      close_run();
    if (run_count == 0) run_n = n;
    run_count++;
    run_sum += value;
    run_end_ns = end_ns;
  endtask

  // ---- FIRE pulses -----------------------------------------------------------------------------
  int  fire_count = 0, fire_at_end = 0, window_pulses = 0;
  real last_fire_ns = -1.0;

  always @(posedge fire) begin
    if (last_fire_ns >= 0.0 && $realtime - last_fire_ns < case_spacing_ns)
      case_spacing_ns = $realtime - last_fire_ns;
    last_fire_ns = $realtime;
    fire_count++;
  end

  // ---- reference of the window rules -----------------------------------------------------------
  bit   ref_locked;    // window ends known to the cycle
  bit   ref_awaiting;  // the first code after reset is due; the cycles it takes are the latency
  int   await_cycles;
  int   ref_cycle;     // edges since the running window began
  int   ref_len;       // its length
  bit [1:0] ref_mode;   // its mode
  bit   ref_primed;    // whether its end gives a code
  bit [1:0] last_mode;  // mode of the window before it
  int   since_end;     // edges since the last window end
  bit   code_due;      // a code is due in this cycle
  bit [1:0] due_mode;   // the mode of the window it counted
  bit   test_hist[SyncCycles + 1];   // test at this edge and the ones before
  bit   mode8_hist[SyncCycles + 1];  // mode8 likewise
  event ref_stepped, ref_window_end;

  task automatic reference_reset;
    close_run();
    ref_locked = 1'b0;
    ref_awaiting = 1'b0;
    ref_cycle = 0;
    ref_len = NormalCycles;
    ref_mode = 2'd0;
    ref_primed = 1'b0;
    last_mode = 2'd0;
    since_end = 0;
    code_due = 1'b0;
  endtask

  always @(negedge rst_n) reference_reset();
  always @(posedge rst_n) reference_reset();

  // a change of test or mode8 between a release and the first code after it would leave the
  // reference unsure of which edge sampled it
  always @(test or mode8)
    if (rst_n === 1'b1 && !ref_locked)
      fail("bench", "test or mode8 moved before the first code after reset");

  // the code in this cycle, counted by a window of mode `mode'
  task automatic check_code(input bit [1:0] mode);
    int  cycles, full, lo, hi;
    bit  known;
    real end_ns, start_ns, n;
    case_codes++;
    case_of[mode]++;
    codes_of[mode]++;
    cycles = cycles_of(mode);
    full = cycles - 1;
    end_ns = $realtime - ClockNs;
    start_ns = end_ns - cycles * ClockNs;
    if ($isunknown(code)) begin
      fail("known code", "code is X or Z with valid");
      close_run();
      return;
    end
    if ({mode8_en, test_en} !== mode)
      fail("mode of a code",
           $sformatf("code %0d with mode8_en %b, test_en %b from a %s window ending at %.0f ns",
                     code, mode8_en, test_en, mode_name(mode), end_ns));
    if (code > full)
      fail("full scale", $sformatf("code %0d above %0d from a %s window ending at %.0f ns",
                                   code, full, mode_name(mode), end_ns));
    if (!still(start_ns - MarginCycles * ClockNs, end_ns)) begin
      close_run();
      return;
    end
    n = net_at(end_ns) * cycles * ClockNs * 1e-9 / q_eff_c;
    expected_range(n, cycles, full, known, lo, hi);
    if (!known) begin
      close_run();
      return;
    end
    case_checked++;
    if (int'(code) < case_low[mode]) case_low[mode] = int'(code);
    if (int'(code) > case_high[mode]) case_high[mode] = int'(code);
    if (ref_locked && window_pulses < case_pulses[mode]) case_pulses[mode] = window_pulses;
    if (code < lo || code > hi)
      fail("code",
           $sformatf("%0d from a %s window ending at %.0f ns: N = %.3f, %0d to %0d expected",
                     code, mode_name(mode), end_ns, n, lo, hi));
    if (n < cycles * ClockNs * 1e-9 / (tp_s + trearm_s + td_cmp_s + td_os_s) && $ceil(n) < full)
      add_to_run(n, start_ns, end_ns, code);
    else close_run();
  endtask

  // the outputs of the cycle that ends at this edge
  task automatic check_cycle;
    bit due;
    due = code_due;
    code_due = 1'b0;
    if ($isunknown(valid) || $isunknown(test_en) || $isunknown(mode8_en)) begin
      fail("known outputs", $sformatf("valid %b, test_en %b, mode8_en %b at %.0f ns", valid,
                                      test_en, mode8_en, $realtime));
      return;
    end
    if (valid) begin
      if (due) begin
        check_code(due_mode);
      end else if (ref_awaiting) begin
        case_latency = await_cycles;
        ref_awaiting = 1'b0;
        ref_locked = 1'b1;
        ref_cycle = 0;
        since_end = 0;
        check_code(due_mode);
      end else begin
        fail("code at a window end", $sformatf("valid at %.0f ns, where no window end gives a code",
                                               $realtime - ClockNs));
      end
    end else begin
      if (due)
        fail("code at a window end", $sformatf("no valid after the window end at %.0f ns",
                                               $realtime - ClockNs));
      // just after a window end test_en and mode8_en may still show the mode of the window that
      // ended
      if (since_end < (ref_locked ? 1 : MaxReleaseCycles + 2)) begin
        if ({mode8_en, test_en} !== ref_mode && {mode8_en, test_en} !== last_mode)
          fail("test_en and mode8_en",
               $sformatf("mode8_en %b, test_en %b at %.0f ns, next to a window end", mode8_en,
                         test_en, $realtime));
      end else if ({mode8_en, test_en} !== ref_mode) begin
        fail("test_en and mode8_en",
             $sformatf("mode8_en %b, test_en %b at %.0f ns in a %s window", mode8_en, test_en,
                       $realtime, mode_name(ref_mode)));
      end
    end
  endtask

  task automatic window_end;
    bit [1:0] seen;
    if (ref_primed) begin
      due_mode = ref_mode;
      if (ref_locked) code_due = 1'b1;
      else begin
        ref_awaiting = 1'b1;
        await_cycles = 0;
      end
    end
    window_pulses = fire_count - fire_at_end;
    fire_at_end = fire_count;
    seen = {mode8_hist[SyncCycles], test_hist[SyncCycles]};
    last_mode = ref_mode;
    ref_primed = (seen == ref_mode);
    ref_mode = seen;
    ref_len = cycles_of(seen);
    ref_cycle = 0;
    since_end = 0;
    if (ref_locked) ->ref_window_end;
  endtask

  task automatic step_reference;
    since_end++;
    if (ref_awaiting) begin
      await_cycles++;
      if (await_cycles > MaxReleaseCycles) begin
        fail("first code after reset",
             $sformatf("no valid within %0d cycles of the first window end that gives a code",
                       MaxReleaseCycles + 1));
        ref_awaiting = 1'b0;
        ref_locked = 1'b1;
        ref_cycle = await_cycles;
      end
      return;
    end
    ref_cycle++;
    if (ref_cycle == ref_len) window_end();
  endtask

  int cycles_run = 0;

  always @(posedge clk) begin
    for (int k = SyncCycles; k > 0; k--) begin
      test_hist[k] = test_hist[k-1];
      mode8_hist[k] = mode8_hist[k-1];
    end
    test_hist[0] = test;
    mode8_hist[0] = mode8;
    if (rst_n !== 1'b1) begin
      if (valid !== 1'b0 || test_en !== 1'b0 || mode8_en !== 1'b0)
        fail("reset", $sformatf("valid %b, test_en %b, mode8_en %b at %.0f ns with rst_n low",
                                valid, test_en, mode8_en, $realtime));
    end else begin
      check_cycle();
      step_reference();
    end
    cycles_run++;
    if (cycles_run > MaxCycles) begin
      fail("length", $sformatf("the run passed %0d cycles", MaxCycles));
      finish();
    end
    ->ref_stepped;
  end

  // ---- stimulus --------------------------------------------------------------------------------
  task automatic begin_case(input string name);
    close_run();
    case_name = name;
    case_codes = 0;
    case_checked = 0;
    case_of = '{0, 0, 0, 0};
    case_longest_run = 0;
    case_latency = -1;
    case_low = '{1 << 30, 1 << 30, 1 << 30, 1 << 30};
    case_high = '{-1, -1, -1, -1};
    case_pulses = '{1 << 30, 1 << 30, 1 << 30, 1 << 30};
    case_spacing_ns = 1e30;
  endtask

  // the case's coverage: codes checked for their value, codes of each mode (6-bit, 6-bit test,
  // 8-bit, 8-bit test), and the longest run summed
  task automatic end_case(input int min_checked, input int min_6, input int min_6t,
                          input int min_8, input int min_8t, input int min_run);
    string values;
    close_run();
    values = "";
    for (int m = 0; m < 4; m++)
      if (case_high[m] >= 0)
        values = {values, $sformatf(", %s %0d to %0d", mode_name(m), case_low[m], case_high[m])};
    values = {values, $sformatf(", longest run %0d", case_longest_run)};
    if (case_latency >= 0)
      values = {values, $sformatf(", release latency %0d cycles", case_latency)};
    $display("case %s: %0d codes (%0d 6-bit, %0d 6-bit test, %0d 8-bit, %0d 8-bit test), %0d checked for value%s",
             case_name, case_codes, case_of[0], case_of[1], case_of[2], case_of[3], case_checked,
             values);
    if (case_checked < min_checked || case_of[0] < min_6 || case_of[1] < min_6t ||
        case_of[2] < min_8 || case_of[3] < min_8t || case_longest_run < min_run)
      fail("coverage",
           $sformatf("%0d checked, %0d, %0d, %0d, %0d by mode, run %0d; %0d, %0d, %0d, %0d, %0d, %0d wanted",
                     case_checked, case_of[0], case_of[1], case_of[2], case_of[3],
                     case_longest_run, min_checked, min_6, min_6t, min_8, min_8t, min_run));
  endtask

  // end_case for a case with codes of two modes, `home' and `away'
  task automatic end_case_two(input int min_checked, input bit [1:0] home, input int min_home,
                              input bit [1:0] away, input int min_away, input int min_run);
    int wanted[4];
    wanted = '{0, 0, 0, 0};
    wanted[home] = min_home;
    wanted[away] = min_away;
    end_case(min_checked, wanted[0], wanted[1], wanted[2], wanted[3], min_run);
  endtask

  // waits for `count' more codes from windows of mode `mode', at most a generous number of cycles
  task automatic wait_codes(input bit [1:0] mode, input int count);
    int target, budget;
    target = codes_of[mode] + count;
    budget = (count + 3) * 2 * LongestCycles;
    while (codes_of[mode] < target) begin
      @(ref_stepped);
      budget--;
      if (budget < 0) begin
        fail("progress", $sformatf("%0d %s codes did not come", count, mode_name(mode)));
        return;
      end
    end
  endtask

  // both mode pins at once
  task automatic set_mode(input bit [1:0] mode);
    {mode8, test} = mode;
  endtask

  // half a cycle after the next window end
  task automatic after_window_end;
    @(ref_window_end);
    @(negedge clk);
  endtask

  // half a cycle before the next window end
  task automatic before_window_end;
    do @(ref_stepped); while (!(ref_locked && ref_cycle == ref_len - 1));
    @(negedge clk);
  endtask

  // `cycles' and a half into the next window
  task automatic mid_window(input int cycles);
    after_window_end();
    repeat (cycles) @(negedge clk);
  endtask

  task automatic set_input(input real current_a);
    @(negedge clk);
    i_in = current_a;
  endtask

  // rst_n low for `cycles' clock cycles from the middle of a window of the running mode; it falls
  // 0.2 cycles after a falling clock edge, so 3.6 and 0.6 cycles release it between edges
  task automatic reset_pulse(input real cycles);
    mid_window(cycles_of(ref_mode) / 2 - 2);
    #(ClockNs / 5) rst_n = 1'b0;
    #(ClockNs * cycles) rst_n = 1'b1;
  endtask

  // from the home mode, the away mode entered and left in mid-window, half a cycle before a
  // window end and half a cycle after one; a mode differs in one pin or in both (changed together)
  task automatic mode_changes(input real current_a, input bit [1:0] home, input bit [1:0] away);
    string at;
    at = $sformatf(" %s and %s at %.1f uA", mode_name(home), mode_name(away), current_a * 1e6);
    begin_case({"settle", at});
    set_input(current_a);
    set_mode(home);
    wait_codes(home, 3);
    end_case_two(1, home, 3, away, 0, 0);

    begin_case({"enter mid-window, leave half a cycle after a window end,", at});
    mid_window(30);
    set_mode(away);
    wait_codes(away, 2);
    after_window_end();
    set_mode(home);
    wait_codes(home, 3);
    end_case_two(5, home, 4, away, 3, 0);

    begin_case({"enter half a cycle before a window end, leave mid-window,", at});
    before_window_end();
    set_mode(away);
    wait_codes(away, 2);
    mid_window(cycles_of(away) / 2 - 2);
    set_mode(home);
    wait_codes(home, 3);
    end_case_two(5, home, 5, away, 3, 0);

    begin_case({"enter half a cycle after a window end, leave half a cycle before one,", at});
    after_window_end();
    set_mode(away);
    wait_codes(away, 2);
    before_window_end();
    set_mode(home);
    wait_codes(home, 3);
    end_case_two(5, home, 4, away, 3, 0);
  endtask

  task automatic nominal_suite;
    real currents[5], currents8[3];
    currents = '{0.5e-6, 2e-6, 4e-6, 6e-6, 7.5e-6};
    currents8 = '{0.5e-6, 2e-6, 7.5e-6};

    // ---- 6-bit mode and 6-bit test mode ----
    begin_case("power-up reset at 0.5 uA");
    i_in = currents[0];
    #(ClockNs * 2.3) rst_n = 1'b1;
    wait_codes(0, 2);
    end_case(2, 2, 0, 0, 0, 2);

    foreach (currents[k]) begin
      begin_case($sformatf("constant %.1f uA", currents[k] * 1e6));
      set_input(currents[k]);
      wait_codes(0, 8);
      end_case(6, 8, 0, 0, 0, 6);
    end

    begin_case("saturation in the 6-bit mode at 20 uA");
    set_input(20e-6);
    wait_codes(0, 5);
    end_case(4, 5, 0, 0, 0, 0);

    begin_case("4.0 uA after saturation");
    set_input(4e-6);
    wait_codes(0, 5);
    end_case(4, 5, 0, 0, 0, 4);

    mode_changes(2e-6, 0, 1);
    mode_changes(6e-6, 0, 1);

    begin_case("a test pulse of 20 cycles inside one window at 6.0 uA");
    mid_window(20);
    test = 1'b1;
    repeat (20) @(negedge clk);
    test = 1'b0;
    wait_codes(0, 4);
    end_case(4, 4, 0, 0, 0, 4);

    begin_case("test mode with no sensor current");
    set_input(0.0);
    wait_codes(0, 2);
    mid_window(30);
    test = 1'b1;
    wait_codes(1, 3);
    end_case(3, 3, 3, 0, 0, 3);

    begin_case("saturation in 6-bit test mode at 20 uA");
    set_input(20e-6);
    wait_codes(1, 3);
    end_case(2, 0, 3, 0, 0, 0);

    begin_case("reset for 3.6 cycles mid-window in test mode, test held high, at 2.0 uA");
    set_input(2e-6);
    wait_codes(1, 2);
    reset_pulse(3.6);
    wait_codes(1, 2);
    end_case(2, 0, 2, 0, 0, 2);

    begin_case("reset for 3.6 cycles mid-window in test mode, test low at the release, at 2.0 uA");
    mid_window(300);
    #(ClockNs / 5) rst_n = 1'b0;
    #(ClockNs) test = 1'b0;
    #(ClockNs * 2.6) rst_n = 1'b1;
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 0, 3);

    begin_case("reset for 3.6 cycles mid-window in the 6-bit mode at 4.0 uA");
    set_input(4e-6);
    wait_codes(0, 3);
    reset_pulse(3.6);
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 0, 3);

    begin_case("reset for 0.6 cycles mid-window in the 6-bit mode at 4.0 uA");
    reset_pulse(0.6);
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 0, 3);

    // ---- 8-bit mode ----
    begin_case("enter the 8-bit mode mid-window at 4.0 uA");
    mid_window(30);
    mode8 = 1'b1;
    wait_codes(2, 3);
    end_case(3, 1, 0, 3, 0, 2);

    foreach (currents8[k]) begin
      begin_case($sformatf("constant %.1f uA in the 8-bit mode", currents8[k] * 1e6));
      set_input(currents8[k]);
      wait_codes(2, 5);
      end_case(4, 0, 0, 5, 0, 4);
    end

    begin_case("saturation in the 8-bit mode at 20 uA");
    set_input(20e-6);
    wait_codes(2, 3);
    end_case(2, 0, 0, 3, 0, 0);

    begin_case("reset for 3.6 cycles mid-window in the 8-bit mode, mode8 held high, at 4.0 uA");
    set_input(4e-6);
    wait_codes(2, 2);
    reset_pulse(3.6);
    wait_codes(2, 2);
    end_case(2, 0, 0, 2, 0, 2);

    begin_case("reset for 0.6 cycles mid-window in the 8-bit mode, mode8 low at the release, at 4.0 uA");
    mid_window(100);
    #(ClockNs / 5) rst_n = 1'b0;
    #(ClockNs / 5) mode8 = 1'b0;
    #(ClockNs * 0.4) rst_n = 1'b1;
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 0, 3);

    begin_case("a mode8 pulse of 20 cycles inside one window at 4.0 uA");
    mid_window(20);
    mode8 = 1'b1;
    repeat (20) @(negedge clk);
    mode8 = 1'b0;
    wait_codes(0, 4);
    end_case(4, 4, 0, 0, 0, 4);

    // mode8 alone at two rates, then both pins together (8-bit and 6-bit test)
    mode_changes(2e-6, 2, 0);
    mode_changes(6e-6, 0, 2);
    mode_changes(4e-6, 2, 1);

    // ---- 8-bit test mode ----
    begin_case("enter 8-bit test mode from the 8-bit mode mid-window, test alone, at 0.0 uA");
    set_input(0.0);
    mid_window(100);
    test = 1'b1;
    wait_codes(3, 2);
    end_case(2, 0, 0, 1, 2, 2);

    begin_case("8-bit test mode at 2.0 uA");
    set_input(2e-6);
    wait_codes(3, 2);
    end_case(1, 0, 0, 0, 2, 0);

    begin_case("saturation in 8-bit test mode at 20 uA");
    set_input(20e-6);
    wait_codes(3, 2);
    end_case(1, 0, 0, 0, 2, 0);

    begin_case("leave 8-bit test mode for the 6-bit mode half a cycle after a window end, both pins together, at 20 uA");
    after_window_end();
    set_mode(0);
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 1, 0);

    begin_case("enter 8-bit test mode from the 6-bit mode mid-window, both pins together, at 2.0 uA");
    set_input(2e-6);
    wait_codes(0, 2);
    mid_window(30);
    set_mode(3);
    wait_codes(3, 2);
    end_case(2, 2, 0, 0, 2, 2);

    begin_case("leave 8-bit test mode for 6-bit test mode half a cycle before a window end, mode8 alone, at 2.0 uA");
    before_window_end();
    mode8 = 1'b0;
    wait_codes(1, 2);
    end_case(3, 0, 2, 0, 1, 0);
  endtask

  task automatic fastest_suite;
    begin_case("fastest retrigger, 6-bit mode, 50 uA");
    i_in = 50e-6;
    #(ClockNs * 2.3) rst_n = 1'b1;
    wait_codes(0, 3);
    end_case(3, 3, 0, 0, 0, 0);

    begin_case("fastest retrigger, 6-bit test mode, 50 uA");
    mid_window(30);
    test = 1'b1;
    wait_codes(1, 4);
    end_case(4, 1, 4, 0, 0, 0);
    // the case ran at the spacing it means: Tp + Trearm + td_os apart (125 ns with
    // model_fastest.params), so that a test window holds 2047 pulses or more (2048 at 125 ns)
    check_spacing();
    check_pulses(1, 2047);

    begin_case("fastest retrigger, leaving test mode, 50 uA");
    after_window_end();
    test = 1'b0;
    wait_codes(0, 3);
    end_case(3, 3, 1, 0, 0, 0);

    // a 4096-cycle window holds 8192 pulses at 125 ns: a 13-bit count would wrap to 0 (R8)
    begin_case("fastest retrigger, 8-bit test mode entered with both pins together, 50 uA");
    mid_window(30);
    set_mode(3);
    wait_codes(3, 3);
    end_case(3, 1, 0, 0, 3, 0);
    check_spacing();
    check_pulses(3, 8191);

    begin_case("fastest retrigger, leaving 8-bit test mode for the 8-bit mode, 50 uA");
    after_window_end();
    test = 1'b0;
    wait_codes(2, 2);
    end_case(3, 0, 0, 2, 1, 0);
  endtask

  // the case ran at the shortest spacing, Tp + Trearm + td_os
  task automatic check_spacing;
    if (case_spacing_ns < (tp_s + trearm_s + td_os_s) * 1e9 - 1e-3 ||
        case_spacing_ns > (tp_s + trearm_s + td_os_s) * 1e9 + 1e-3)
      fail("pulse spacing", $sformatf("shortest FIRE spacing %.4f ns, %.4f ns expected",
                                      case_spacing_ns, (tp_s + trearm_s + td_os_s) * 1e9));
  endtask

  // every checked window of the mode held `fewest' pulses or more
  task automatic check_pulses(input bit [1:0] mode, input int fewest);
    if (case_pulses[mode] < fewest)
      fail("pulses a window",
           $sformatf("%0d FIRE pulses in a %s window, %0d or more expected", case_pulses[mode],
                     mode_name(mode), fewest));
    $display("case %s: shortest FIRE spacing %.3f ns, at least %0d pulses a checked %s window",
             case_name, case_spacing_ns, case_pulses[mode], mode_name(mode));
  endtask
  task automatic finish;
    close_run();
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    string suite;
    read_params();
    if (!$value$plusargs("suite=%s", suite)) $fatal(1, "logic_tb: no +suite=nominal|fastest");
    trim = Trim;
    test = 1'b0;
    mode8 = 1'b0;
    rst_n = 1'b0;
    i_in = 0.0;
    for (int k = 0; k <= SyncCycles; k++) begin
      test_hist[k] = 1'b0;
      mode8_hist[k] = 1'b0;
    end
    if (suite == "nominal") nominal_suite();
    else if (suite == "fastest") fastest_suite();
    else $fatal(1, "logic_tb: unknown suite %s", suite);
    finish();
  end

endmodule
