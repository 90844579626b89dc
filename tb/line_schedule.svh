// line schedule checks shared by the sequencer's testbenches
// The including module provides T, dac, samp, out_a, out_b and check().

  function automatic int code_of(input logic [79:0] c, input int n);  // column n = 1..8
    return c[10*(n-1) +: 10];
  endfunction

  // transition log: ids 0..3 samp, 4..7 out_a, 8..11 out_b, 12 dac (value = new code)
  real log_t[$];
  int  log_id[$];
  int  log_v[$];
  task automatic note(input int id, input int v);
    log_t.push_back($realtime); log_id.push_back(id); log_v.push_back(v);
  endtask
  for (genvar k = 0; k < 4; k++) begin : g_watch
    always @(samp[k])  note(k,     samp[k]);
    always @(out_a[k]) note(4 + k, out_a[k]);
    always @(out_b[k]) note(8 + k, out_b[k]);
  end
  always @(dac) note(12, dac);

  // expected transitions, compared with the log over a window
  real e_t[$]; int e_id[$]; int e_v[$];
  task automatic expect_tr(input real t, input int id, input int v);
    e_t.push_back(t); e_id.push_back(id); e_v.push_back(v);
  endtask

  // Both lists are taken in time order, and by id within one time.
  int cw_got[$];
  task compare_window(input real t0, input real t1, input string what);
    int ok, j, found;
    ok = 1;
    cw_got.delete();
    for (int i = 0; i < log_t.size(); i++)
      if (log_t[i] >= t0 - 0.001 && log_t[i] < t1 - 0.001) cw_got.push_back(i);
    if (cw_got.size() != e_t.size()) begin
      ok = 0;
      $display("  %s: %0d transitions, expected %0d", what, cw_got.size(), e_t.size());
    end
    for (int i = 0; i < cw_got.size(); i++) begin
      j = cw_got[i];
      found = 0;
      for (int m = 0; m < e_t.size(); m++)
        if (e_id[m] == log_id[j] && e_v[m] == log_v[j] && (e_t[m] - log_t[j]) < 0.001 && (log_t[j] - e_t[m]) < 0.001)
          found = 1;
      if (found == 0) begin
        ok = 0;
        $display("  %s: unexpected id %0d -> %0d at %.1f ns (%.2f T after edge 0)", what, log_id[j], log_v[j], log_t[j], (log_t[j] - t0) / T);
      end
    end
    check(ok == 1, what);
    e_t.delete(); e_id.delete(); e_v.delete();
  endtask

  // the line schedule from load edge t0 (edge 0); b_closed: out_b was closed by a
  // previous whole line, so out_b_k opens at 2(k-1) T
  task automatic expect_line(input real t0, input logic [79:0] c, input bit b_closed, input logic [9:0] dac_before);
    logic [9:0] last;
    real ta, tb, t;
    int n;
    last = dac_before;
    for (int k = 1; k <= 4; k++) begin
      ta = t0 + (0.5 + 2*(k-1)) * T;
      tb = t0 + (51.5 + 2*(k-1)) * T;
      expect_tr(ta, k-1, 1);       expect_tr(t0 + 2*k*T, k-1, 0);            // samp_k for a_k
      expect_tr(tb, k-1, 1);       expect_tr(t0 + (51 + 2*k)*T, k-1, 0);     // samp_k for b_k
      expect_tr(ta, 4+k-1, 1);     expect_tr(t0 + (49 + 2*k)*T, 4+k-1, 0);   // out_a_k, 50.5 T
      if (b_closed) expect_tr(t0 + 2*(k-1)*T, 8+k-1, 0);                    // out_b_k opens
      expect_tr(tb, 8+k-1, 1);                                              // out_b_k closes
    end
    for (int s = 0; s < 8; s++) begin       // dac: a_1..a_4, then b_1..b_4
      n = s < 4 ? 2*s + 1 : 2*(s-4) + 2;
      t = t0 + (s < 4 ? 0.5 + 2*s : 51.5 + 2*(s-4)) * T;
      if (code_of(c, n) != last) expect_tr(t, 12, code_of(c, n));
      last = code_of(c, n);
    end
  endtask
