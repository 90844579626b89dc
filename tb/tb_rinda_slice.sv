// tb_rinda_slice: rinda_seq driving the ideal slice of rinda_model, self-checking
`timescale 1ns/1ps

module tb_rinda_slice;
  parameter int SEED = 1;
  localparam real T = 50.0;                 // clock period, ns
  localparam int  LINE = 109;
  localparam real LSB = 3.9 / 1024.0;       // V

  // A column closed for 48 T or more counts as settled. Its tolerance is the model's own
  // bound for that time (the rest of a full-scale step, the kick's spread and the opening
  // step, all zero in the ideal slice) and 1 uV of rounding, so it follows the column
  // dynamics of whatever parameter file the model runs with.
  localparam real SETTLED = 48.0 * T;
  real tolerance;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, load = 1'b0;
  logic [79:0] code = '0;
  logic [9:0] dac;
  logic [3:0] samp, out_a, out_b;
  logic ref_en, buf_en, bias_en, ready;
  real hold [1:4];
  real col [1:8];

  rinda_seq dut (.*);
  rinda_model model (.dac, .samp, .out_a, .out_b, .ref_en, .buf_en, .bias_en, .hold(hold), .col(col));

  always #(T/2) clk = ~clk;                 // rising edges at 25 + 50 n ns

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL at %0t: %s", $realtime, what); end
  endtask

  function automatic logic [79:0] line_of(input int c1, c2, c3, c4, c5, c6, c7, c8);
    return {10'(c8), 10'(c7), 10'(c6), 10'(c5), 10'(c4), 10'(c3), 10'(c2), 10'(c1)};
  endfunction

  function automatic logic switch_of(input int n);                    // column n's switch
    return n % 2 ? out_a[(n-1)/2] : out_b[n/2 - 1];
  endfunction

  // unknown output bits, gathered over every reset
  logic [25:0] x_bits = '0;
  task automatic outputs_known(input string what);
    logic [25:0] v;
    v = {dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready};
    for (int i = 0; i < 26; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) x_bits[i] = 1'b1;
    check((^v) !== 1'bx, what);
    if ((^v) === 1'bx) $display("  dac %b samp %b out_a %b out_b %b ref/buf/bias/ready %b%b%b%b",
                                dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready);
  endtask

  `include "line_schedule.svh"

  // invariants
  bit watching = 0;
  int overlap = 0, code_under_gate = 0;
  logic [3:0] samp_before;
  always @(posedge clk or negedge clk) samp_before <= samp;
  always @(out_a or out_b) if (|(out_a & out_b)) overlap++;
  always @(dac) if (watching && rst_n && |samp_before) code_under_gate++;

  // Columns are sampled every 10 ns, 3 ns off the 25 ns grid of edges, so a switch never
  // moves at a sample. A column whose switch was open at two samples in a row must keep
  // its charge between them. Its far end may still move as that charge spreads along the
  // ladder, so the model's column_mean is watched rather than col.
  localparam real MOVED = 1e-9;
  int  moved [1:8];
  real mean_before [1:8];
  logic sw_before [1:8];
  initial begin
    real mean_now;
    for (int n = 1; n <= 8; n++) begin moved[n] = 0; sw_before[n] = 1'bx; end
    #3;
    forever begin
      for (int n = 1; n <= 8; n++) begin
        mean_now = model.column_mean(n);
        if (watching && switch_of(n) === 1'b0 && sw_before[n] === 1'b0
            && (mean_now - mean_before[n] > MOVED || mean_before[n] - mean_now > MOVED)) begin
          if (moved[n] == 0)
            $display("  column %0d moved from %.6f to %.6f V with its switch open, %.1f ns", n, mean_before[n], mean_now, $realtime);
          moved[n]++;
        end
        mean_before[n] = mean_now;
        sw_before[n] = switch_of(n);
      end
      #10;
    end
  end

  // The code that each column must settle to: taken from the last load the sequencer
  // accepts when the column's switch closes, judged 2 ns after it opens if it was
  // closed long enough to settle.
  logic [79:0] line_code = '0;
  real t_close [1:8];
  int  code_close [1:8];
  int  settled_checks = 0;
  task automatic closed(input int n);
    t_close[n] = $realtime; code_close[n] = code_of(line_code, n);
  endtask
  task automatic opened(input int n);
    real held_for, err;
    held_for = $realtime - t_close[n];
    if (!watching || !rst_n || held_for < SETTLED) return;
    #2;
    err = col[n] - model.far_of_code(code_close[n]);
    settled_checks++;
    check(err < tolerance && -err < tolerance,
          $sformatf("column %0d on opening after %.1f T: %.4f V for code %0d (error %.3f LSB)",
                    n, held_for / T, col[n], code_close[n], err / LSB));
  endtask
  for (genvar k = 1; k <= 4; k++) begin : g_settle
    always @(posedge out_a[k-1]) closed(2*k - 1);
    always @(posedge out_b[k-1]) closed(2*k);
    always @(negedge out_a[k-1]) opened(2*k - 1);
    always @(negedge out_b[k-1]) opened(2*k);
  end

  task automatic line_end_values(input logic [79:0] c, input string what);
    real err;
    for (int n = 1; n <= 8; n++) begin
      err = col[n] - model.far_of_code(code_of(c, n));
      check(err < tolerance && -err < tolerance,
            $sformatf("%s: column %0d at %.4f V for code %0d (error %.3f LSB)", what, n, col[n], code_of(c, n), err / LSB));
    end
  endtask

  // drop what the schedule expects from t_cut on
  task automatic cut_expected(input real t_cut);
    for (int m = e_t.size() - 1; m >= 0; m--)
      if (e_t[m] >= t_cut - 0.001) begin e_t.delete(m); e_id.delete(m); e_v.delete(m); end
  endtask

  // load and code change on the falling edge, as the timing logic beside the macro drives
  // them; returns the load edge
  task automatic pulse_load(input logic [79:0] c, input bit taken, output real t_load);
    @(negedge clk); code = c; load = 1'b1;
    if (taken) line_code = c;
    t_load = $realtime + T/2;
    @(negedge clk); load = 1'b0;
  endtask

  function automatic real next_rise(input real t);
    return 25.0 + T * ($floor((t - 25.0) / T) + 1);
  endfunction

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // inputs from the seeded generator, around each reset
  int seed;
  task automatic random_inputs();
    code = {$random(seed), $random(seed), $random(seed)};
    load = $random(seed);
    en = $random(seed);
  endtask

  task automatic wake_checks(input real t_bias, input string what);
    real t_ref, t_rdy;
    @(posedge ref_en) t_ref = $realtime;
    check(t_ref == t_bias + 40*T, $sformatf("%s: ref_en after 40 T of BIAS (%.1f T)", what, (t_ref - t_bias)/T));
    check(buf_en === 1'b1 && bias_en === 1'b1, $sformatf("%s: buf_en and bias_en high in ARM", what));
    @(posedge ready) t_rdy = $realtime;
    check(t_rdy == t_ref + 40*T, $sformatf("%s: ready after 40 T of ARM (%.1f T)", what, (t_rdy - t_ref)/T));
  endtask

  // codes, column 1 first: eight distinct codes a line, each column new every line
  logic [79:0] L[1:8], IGNORED;
  real t0, t_en, t_bias, t_off, t_rst, t_rel, t_next, t_ignored;
  logic [9:0] dac_prev;
  initial begin
    L[1] = line_of(1023, 0, 512, 511, 16, 15, 1008, 767);
    L[2] = line_of(0, 1023, 255, 768, 1007, 17, 384, 640);
    L[3] = line_of(100, 900, 200, 800, 300, 700, 400, 600);
    L[4] = line_of(1000, 24, 880, 144, 760, 264, 640, 384);
    L[5] = line_of(33, 990, 129, 894, 225, 798, 321, 702);
    L[6] = line_of(700, 300, 650, 350, 600, 400, 550, 450);
    L[7] = line_of(10, 1013, 20, 1003, 30, 993, 40, 983);
    L[8] = line_of(508, 509, 510, 511, 512, 513, 514, 515);
    IGNORED = line_of(1, 2, 3, 4, 5, 6, 7, 8);
    seed = SEED;
    tolerance = model.settle_bound(SETTLED) + 1e-6;
    $display("column tolerance %.4f mV after %.0f T", tolerance * 1e3, SETTLED / T);

    // reset at power-up, inputs random
    repeat (3) begin @(negedge clk); random_inputs(); end
    #(1 + ($unsigned($random(seed)) % 20)) rst_n = 1'b0;
    #1 outputs_known("power-up reset asserted, no clock edge yet: no unknown output");
    check({samp, out_a, out_b, ref_en, buf_en, bias_en, ready, dac} == '0, "power-up reset: every output low");
    repeat (3) begin @(negedge clk); random_inputs(); end
    #1 outputs_known("power-up reset held over clocks, inputs random: no unknown output");
    @(negedge clk) rst_n = 1'b1;
    repeat (4) begin @(negedge clk); random_inputs(); end
    #1 outputs_known("after release, inputs random: no unknown output");
    en = 1'b0; load = 1'b0; code = '0;
    repeat (6) @(posedge clk);
    #1 check({samp, out_a, out_b, ref_en, buf_en, bias_en, ready} == '0, "en low after reset: asleep, every switch open");
    @(negedge clk);
    #1 check(dac == 0, "en low after reset: dac 0");
    log_t.delete(); log_id.delete(); log_v.delete();
    watching = 1;

    // wake, with a load before READY
    @(posedge clk);
    #11 en = 1'b1; t_en = $realtime;
    @(posedge bias_en) t_bias = $realtime;
    check(t_bias == next_rise(t_en) + 2*T, $sformatf("wake: bias_en 2 edges after en (%.1f ns after en)", t_bias - t_en));
    fork
      wake_checks(t_bias, "wake");
      begin
        repeat (50) @(posedge clk);
        pulse_load(IGNORED, 0, t_ignored);
      end
    join
    // a line started in ARM would still run its b slots here
    repeat (LINE + 2) @(posedge clk);
    check(log_t.size() == 0, "load before READY ignored: no switch or code moved for a line after READY");
    check(samp == 0 && out_a == 0 && out_b == 0 && dac == 0, "load before READY ignored: every switch open, dac 0");

    // three whole lines, a load every 109 clocks
    pulse_load(L[1], 1, t0);
    for (int l = 1; l <= 3; l++) begin
      dac_prev = l == 1 ? 10'd0 : code_of(L[l-1], 8);
      expect_line(t0, L[l], l > 1, dac_prev);
      wait_until(t0 + (LINE - 1) * T);
      line_end_values(L[l], $sformatf("line %0d end", l));
      pulse_load(L[l+1], 1, t_next);
      compare_window(t0, t_next, $sformatf("line %0d: every samp, out_a, out_b and dac edge at its time", l));
      t0 = t_next;
    end

    // early load: line 5 at edge 100 of line 4
    expect_line(t0, L[4], 1, code_of(L[3], 8));
    wait_until(t0 + 98.6 * T);
    pulse_load(L[5], 1, t_next);
    check(t_next == t0 + 100*T, $sformatf("early load on edge %.1f of line 4", (t_next - t0) / T));
    compare_window(t0, t_next, "line 4 cut at edge 100: its edges at their times");
    t0 = t_next;
    expect_line(t0, L[5], 1, code_of(L[4], 8));
    wait_until(t0 + (LINE - 1) * T);
    line_end_values(L[5], "line 5 end (after an early load)");
    pulse_load(L[6], 1, t_next);
    compare_window(t0, t_next, "line 5 after an early load: its edges at their times");
    t0 = t_next;

    // sleep in line 6, edge 22: samp and out_b all open, out_a all closed
    expect_line(t0, L[6], 1, code_of(L[5], 8));
    wait_until(t0 + 21.6 * T);
    check(out_a == 4'hf && samp == 0 && out_b == 0, "line 6 before sleep: out_a closed, samp and out_b open");
    en = 1'b0; t_off = $realtime;
    cut_expected(next_rise(t_off) + 2*T);
    for (int k = 0; k < 4; k++) expect_tr(next_rise(t_off) + 2*T, 4 + k, 0);
    expect_tr(next_rise(t_off) + 3.5*T, 12, 0);
    @(negedge ready); #1;
    check($realtime - 1 == next_rise(t_off) + 2*T, $sformatf("sleep: ready falls 3 edges after en (%.1f ns)", $realtime - 1 - t_off));
    check(samp == 0 && out_a == 0 && out_b == 0, "sleep: every switch and gate open on that edge");
    check(bias_en && ref_en && buf_en, "sleep: enables still high on that edge");
    @(posedge clk); #1;
    check(!bias_en && !ref_en && !buf_en, "sleep: buf_en, ref_en, bias_en fall one clock later");
    repeat (10) @(posedge clk);
    pulse_load(IGNORED, 0, t_ignored);
    repeat (30) @(posedge clk);
    compare_window(t0, $realtime, "line 6 cut by sleep: its edges, the openings and dac 0 at their times");
    check(samp == 0 && out_a == 0 && out_b == 0 && dac == 0, "asleep: a load is ignored");

    // wake again, line 7, reset at 54.3 T (slot b_2: samp_2, out_a_3, out_a_4, out_b_1
    // and out_b_2 closed)
    @(posedge clk);
    #11 en = 1'b1; t_en = $realtime;
    @(posedge bias_en) t_bias = $realtime;
    check(t_bias == next_rise(t_en) + 2*T, $sformatf("second wake: bias_en 2 edges after en (%.1f ns after en)", t_bias - t_en));
    wake_checks(t_bias, "second wake");
    pulse_load(L[7], 1, t0);
    expect_line(t0, L[7], 0, 10'd0);
    wait_until(t0 + 54.3 * T);
    t_rst = $realtime;
    cut_expected(t_rst);
    expect_tr(t_rst, 1, 0); expect_tr(t_rst, 6, 0); expect_tr(t_rst, 7, 0);
    expect_tr(t_rst, 8, 0); expect_tr(t_rst, 9, 0); expect_tr(t_rst, 12, 0);
    rst_n = 1'b0;
    #1 outputs_known("reset in line 7: no unknown output");
    check({samp, out_a, out_b, ref_en, buf_en, bias_en, ready, dac} == '0, "reset in line 7: every output low at once");
    repeat (3) begin @(negedge clk); code = {$random(seed), $random(seed), $random(seed)}; load = $random(seed); end
    #1 outputs_known("reset held, inputs random: no unknown output");
    load = 1'b0;
    @(negedge clk) rst_n = 1'b1; t_rel = $realtime;

    // wake after the reset, en still high, and a whole line 8
    @(posedge bias_en) t_bias = $realtime;
    check(t_bias == next_rise(t_rel) + 4*T, $sformatf("wake after reset: bias_en 5 edges after release (%.1f T)", (t_bias - t_rel) / T));
    wake_checks(t_bias, "wake after reset");
    compare_window(t0, $realtime, "line 7 cut by reset: its edges, and every switch open at the reset");
    pulse_load(L[8], 1, t0);
    expect_line(t0, L[8], 0, 10'd0);
    wait_until(t0 + (LINE - 1) * T);
    line_end_values(L[8], "line 8 end (after the reset)");
    wait_until(t0 + (LINE + 10) * T);
    compare_window(t0, $realtime, "line 8: every samp, out_a, out_b and dac edge at its time");

    // invariants
    check(settled_checks == 46, $sformatf("settled columns judged at their openings: %0d of 46", settled_checks));
    check(overlap == 0, $sformatf("out_a_k and out_b_k never closed together (%0d times)", overlap));
    check(model.overlaps == 0, $sformatf("the model saw no overlap (%0d)", model.overlaps));
    check(code_under_gate == 0, $sformatf("dac never changes while a samp is closed (%0d times)", code_under_gate));
    check(model.early_samples == 0, $sformatf("no sample before bias and servo have started (%0d samples)", model.early_samples));
    for (int n = 1; n <= 8; n++)
      check(moved[n] == 0, $sformatf("column %0d never moves while its switch is open (%0d samples)", n, moved[n]));

    $display("failures = %0d", failed);
    $display("x_outputs = %0d", $countones(x_bits));
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
