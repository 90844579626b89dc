// tb_rinda_seq: self-checking icarus testbench of rinda_seq and its d_cosim wrapper
`timescale 1ns/1ps

module tb_rinda_seq;
  parameter string CASE_FILE = "tests/cases/slice_lines.txt";  // run_tb.sh gives the path
  localparam real T = 50.0;                 // clock period, ns
  localparam int  LINE = 109;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, load = 1'b0;
  logic [79:0] code = '0;
  logic [9:0] dac;
  logic [3:0] samp, out_a, out_b;
  logic ref_en, buf_en, bias_en, ready;

  rinda_seq dut (.*);

  always #(T/2) clk = ~clk;                 // rising edges at 25 + 50 n ns

  int passed = 0, failed = 0, x_outputs = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin failed++; $display("FAIL at %0t: %s", $realtime, what); end
  endtask

  `include "line_schedule.svh"

  // ---- invariants checked all the time
  int overlap = 0, code_under_gate = 0, xs = 0;
  logic [3:0] samp_before;
  always @(posedge clk or negedge clk) samp_before <= samp; // value just before each edge
  always @(out_a or out_b) if (|(out_a & out_b)) overlap++;
  always @(dac) if (rst_n && |samp_before && $realtime > 0) code_under_gate++;

  task automatic outputs_known(input string what);
    // reduction XOR is x when any bit is x or z
    if ((^{dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready}) === 1'bx) x_outputs++;
    check((^{dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready}) !== 1'bx, what);
    if ((^{dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready}) === 1'bx)
      $display("  dac %b samp %b out_a %b out_b %b ref/buf/bias/ready %b%b%b%b", dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready);
  endtask

  // Bench drives load and code from the falling edge (half a period of set-up), as the
  // timing logic beside the macro would.
  task automatic pulse_load(input logic [79:0] c);
    @(negedge clk); code = c; load = 1'b1;
    @(negedge clk); load = 1'b0;
  endtask

  function automatic real next_rise(input real t);  // the first rising edge after t
    return 25.0 + 50.0 * ($floor((t - 25.0) / 50.0) + 1);
  endfunction

  // ---- the d_cosim wrapper (tb/rinda_seq_cosim.sv) on the same clock, its own reset and
  // en: its vector order (first bit = MSB) and its pattern source (the case file's lines,
  // a free-running load every 109 clocks from reset, the loads taken while READY carrying
  // the lines)
  logic cw_rst_n = 1'b0, cw_en = 1'b0;
  wire [25:0] cw_out;
  rinda_seq_cosim #(.LINES_FILE(CASE_FILE)) cw (.din({clk, cw_rst_n, cw_en}), .dout(cw_out));
  wire [9:0] cw_dac = cw_out[25:16];
  wire [3:0] cw_outb = cw_out[7:4];
  wire       cw_ready = cw_out[0], cw_bias = cw_out[1];
  int  cw_dacs[$];
  real cw_t_dac0 = 0, cw_t_rdy = 0, cw_t_en = 0;
  int  cw_b4 = 0;
  int  exp_d[$];
  int  last_d;
  int  ok_d;
  always @(cw_dac) if (cw_rst_n) begin
    if (cw_dacs.size() == 0) cw_t_dac0 = $realtime;
    cw_dacs.push_back(cw_dac);
  end
  always @(posedge cw_ready) cw_t_rdy = $realtime;
  always @(posedge cw_outb[3]) cw_b4++;
  initial begin
    #100 cw_rst_n = 1'b1;
    #1011 cw_en = 1'b1; cw_t_en = $realtime;
  end

  real t_en, t0, t_bias, t_ref, t_buf, t_rdy, t_off;
  logic [79:0] P, PB, D, D2, c;
  logic [9:0] dac_prev;
  initial begin
    P = '0; PB = '0;
    for (int c = 1; c <= 8; c++) begin
      P[10*(c-1) +: 10]  = (c % 2) ? 10'd1023 : 10'd0;
      PB[10*(c-1) +: 10] = (c % 2) ? 10'd0 : 10'd1023;
    end
    D  = {10'd0, 10'd1023, 10'd16, 10'd767, 10'd255, 10'd1008, 10'd15, 10'd512};
    D2 = {10'd101, 10'd202, 10'd303, 10'd404, 10'd505, 10'd606, 10'd707, 10'd808};

    // ---- reset: asynchronous assertion, no clock edge needed, no X after
    #3 rst_n = 1'b0;
    #1 outputs_known("reset asserted without a clock edge: no unknown output");
    check({samp, out_a, out_b, ref_en, buf_en, bias_en, ready, dac} == '0, "reset: every output low");
    repeat (3) @(posedge clk);
    #1 outputs_known("reset held over clocks: no unknown output");
    @(negedge clk) rst_n = 1'b1;          // released between edges, taken on a rising edge
    repeat (4) @(posedge clk);
    #1 outputs_known("after reset release: no unknown output");
    log_t.delete(); log_id.delete(); log_v.delete();   // the reset's own X -> 0 steps

    // ---- wake, with a load during ARM that must be ignored
    #10 en = 1'b1; t_en = $realtime;      // 11 ns after a rising edge
    @(posedge bias_en) t_bias = $realtime;
    check(t_bias == next_rise(t_en) + 2*T, $sformatf("bias_en rises 2 edges after en (%.1f ns after en)", t_bias - t_en));
    @(posedge ref_en) t_ref = $realtime;
    check(t_ref == t_bias + 40*T, $sformatf("ref_en after 40 T of BIAS (%.1f T)", (t_ref - t_bias)/T));
    check(buf_en === 1'b1 && bias_en === 1'b1, "ARM: buf_en and bias_en high");
    repeat (5) @(posedge clk);
    pulse_load(D2);                        // before READY: ignored
    @(posedge ready) t_rdy = $realtime;
    check(t_rdy == t_ref + 40*T, $sformatf("ready after 40 T of ARM (%.1f T)", (t_rdy - t_ref)/T));
    check(t_rdy - t_en <= 4100.0 + T, $sformatf("ready %.3f us after en (<= 4.1 us + one clock)", (t_rdy - t_en)/1000));
    check(samp == 0 && out_a == 0 && out_b == 0 && dac == 0, "load before READY ignored: no switch closed, dac 0");
    check(log_t.size() == 0, "load before READY ignored: no scheduled output moved");

    // ---- four lines, loads every 109 clocks: P, P-bar, P, distinct (as the slice bench)
    for (int l = 0; l < 4; l++) begin
      c = l == 3 ? D : (l == 1 ? PB : P);
      dac_prev = dac;
      if (l == 0) pulse_load(c);
      t0 = next_rise($realtime - 51.0);     // the load edge just passed
      // the load edge is the rising edge after the negedge where load went high
      expect_line(t0, c, l > 0, dac_prev);
      if (l < 3) begin
        repeat (LINE - 1) @(negedge clk);
        code = l == 2 ? D : (l == 0 ? PB : P); load = 1'b1;   // next load at edge 109
        @(negedge clk); load = 1'b0;
      end else repeat (LINE) @(negedge clk);
      compare_window(t0, t0 + LINE*T, $sformatf("line %0d: every samp/out_a/out_b/dac edge at its time", l + 1));
      check(dac == code_of(c, 8), $sformatf("line %0d: dac holds column 8", l + 1));
    end

    // ---- between lines: out_b stays closed, the rest open, for 300 clocks
    t0 = $realtime;
    repeat (300) @(posedge clk);
    check(out_b == 4'hf && out_a == 0 && samp == 0, "between lines: out_b_1..4 stay closed, samp and out_a open");
    check(ready && buf_en && ref_en && bias_en, "between lines: still READY, everything on");
    check(log_t.size() == 0 || log_t[log_t.size()-1] < t0, "between lines: nothing moves");

    // ---- a line after a pause, then a restart in mid-line (load at edge 20 of a line)
    pulse_load(D2);
    t0 = next_rise($realtime - 51.0);
    repeat (19) @(negedge clk);
    code = P; load = 1'b1; @(negedge clk); load = 1'b0;
    t0 = next_rise($realtime - 51.0);
    expect_line(t0, P, 1'b0, dac);
    // restart at edge 20: every out_a is closed there and opens on edge 0; samp and out_b
    // are all open (out_b since edge 6)
    for (int k = 0; k < 4; k++) expect_tr(t0, 4 + k, 0);
    repeat (LINE - 1) @(negedge clk);
    compare_window(t0, t0 + LINE*T, "restart: the schedule starts again at the new load");

    // ---- en falling in the middle of a line
    pulse_load(D);
    repeat (10) @(negedge clk);             // now in a_? : samp and out_a partly closed
    check(|out_a, "before shut-down: a switch is closed");
    #5 en = 1'b0; t_off = $realtime;
    @(negedge ready); #1;
    check($realtime - 1 == next_rise(t_off) + 2*T, $sformatf("shut-down: ready falls 3 edges after en falls (%.1f ns)", $realtime - t_off));
    check(samp == 0 && out_a == 0 && out_b == 0, "shut-down: every switch and gate opens on that edge");
    check(bias_en && ref_en && buf_en, "shut-down: enables still high on that edge");
    @(posedge clk); #1;
    check(!bias_en && !ref_en && !buf_en, "shut-down: buf_en, ref_en, bias_en fall one clock later");
    @(negedge clk); #1;
    check(dac == 0, "shut-down: dac rests at 0");
    repeat (20) @(posedge clk);
    pulse_load(P);
    repeat (20) @(posedge clk);
    check(samp == 0 && out_a == 0 && out_b == 0, "asleep: a load is ignored");
    outputs_known("asleep: no unknown output");

    // ---- reset in the middle of a wake
    en = 1'b1;
    repeat (50) @(posedge clk);
    #7 rst_n = 1'b0;
    #1 outputs_known("reset during a wake: no unknown output");
    check({bias_en, ref_en, buf_en, ready} == 0, "reset during a wake: enables low at once");

    // ---- the wrapper: wait until its lines are done (the first waits up to a line
    // after READY)
    wait ($realtime > 1100.0 + 83*T + (cw.nlines + 2) * LINE * T);
    begin
      // the case file: at least lines P, P-bar, P
      check(cw.nlines >= 3 && cw.line_code(0) == P && cw.line_code(1) == PB && cw.line_code(2) == P,
            $sformatf("wrapper: case file read, %0d lines, the first three P, P-bar, P", cw.nlines));
      // the dac steps that its lines give, columns 1 3 5 7 then 2 4 6 8 of each line
      exp_d.delete(); last_d = 0;
      for (int l = 0; l < cw.nlines; l++)
        for (int s = 0; s < 8; s++) begin
          int n;
          n = s < 4 ? 2*s + 1 : 2*(s-4) + 2;
          if (code_of(cw.line_code(l), n) != last_d) exp_d.push_back(code_of(cw.line_code(l), n));
          last_d = code_of(cw.line_code(l), n);
        end
      ok_d = cw_dacs.size() == exp_d.size();
      for (int i = 0; i < exp_d.size() && i < cw_dacs.size(); i++) if (cw_dacs[i] != exp_d[i]) ok_d = 0;
      check(ok_d, $sformatf("wrapper: dac steps of the case file's lines in order (%0d steps, expected %0d)", cw_dacs.size(), exp_d.size()));
      check(cw_b4 == cw.nlines, $sformatf("wrapper: one line per case line, then no load (out_b_4 closed %0d times)", cw_b4));
      check(cw_t_rdy == next_rise(cw_t_en) + 82*T, $sformatf("wrapper: ready 82 T after the first edge after en (%.1f T)", (cw_t_rdy - next_rise(cw_t_en))/T));
      // the first line: on the line timer's first load after READY, at most a line
      // later, a_1 0.5 T after that load's edge
      check(cw_t_dac0 > cw_t_rdy && cw_t_dac0 <= cw_t_rdy + (LINE + 1.5)*T,
            $sformatf("wrapper: first line on the line timer's first load after ready (%.2f T after ready)", (cw_t_dac0 - cw_t_rdy)/T));
      check(cw_bias === 1'b1 && cw_outb == 4'hf, "wrapper: output order (bias_en, out_b) as documented");
    end

    // ---- invariants
    check(overlap == 0, $sformatf("out_a_k and out_b_k never closed together (%0d times)", overlap));
    check(code_under_gate == 0, $sformatf("dac never changes while a samp is closed (%0d times)", code_under_gate));

    // figures for a command bench (signoff prints "name = value" lines), then the closing line
    $display("failures = %0d", failed);
    $display("x_outputs = %0d", x_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end
endmodule
