// rinda_model: real-number model of the rinda slice, DAC to far end of each column
// Parameters come from +rinda_params=PATH (written by bench/model_params.py from block
// runs); without it the slice is ideal. They are read on first use, so a function called
// from another module's initial block at time 0 already sees them.

`timescale 1ns/1ps

module rinda_model (
    input  logic [9:0] dac,
    input  logic [3:0] samp,
    input  logic [3:0] out_a,
    input  logic [3:0] out_b,
    input  logic       ref_en,
    input  logic       buf_en,
    input  logic       bias_en,
    output real        hold [1:4],
    output real        col  [1:8]
);

  localparam real VREFL = 0.3;
  localparam real VREFH = 4.2;
  localparam int  MAX_POINTS = 128;
  // column update interval; each update is the exact first-order step, slew-limited
  localparam real STEP_NS = 5.0;

  // Start-up times of the bias (startup.t_start_us) and of the DAC's servo from ref_en
  // (servo.t_servo_us), the worst corner of the sign-off run recorded in the README
  // (ff_hot for both). A parameter file may give its own.
  localparam real BIAS_START_NS = 1380.0;
  localparam real SERVO_START_NS = 1250.0;

  // main string taps and sub-string ratios
  real tap   [0:64];
  real ratio [0:16];

  // sub-string end offsets against the taps, from the mismatch current through the
  // 6-bit selector stacks, given at some codes U and linear between them
  real end_low  [0:63];
  real end_high [0:63];
  bit  end_given [0:63];

  // pedestal against held voltage, and buffer output against input
  real pedestal_in  [0:MAX_POINTS-1];
  real pedestal_v   [0:MAX_POINTS-1];
  int  pedestal_points;
  real buffer_in  [0:MAX_POINTS-1];
  real buffer_out [0:MAX_POINTS-1];
  int  buffer_points;

  // column dynamics, held-node kick against (previous, new) level, out_a opening step
  bit  has_dynamics;
  real slew_rise, slew_fall;          // V/ns
  real tau_rise_ns, tau_fall_ns;      // 0 for the ideal slice's immediate columns
  real kick_from [0:MAX_POINTS-1];
  real kick_to   [0:MAX_POINTS-1];
  real kick_v    [0:MAX_POINTS-1];
  int  kick_points;
  real kick_levels [0:MAX_POINTS-1];
  int  kick_level_count;
  real open_in   [0:MAX_POINTS-1];
  real open_step [0:MAX_POINTS-1];
  int  open_points;

  real bias_start_ns, servo_start_ns;

  bit loaded = 0;
  int overlaps = 0;
  int early_samples = 0;

  // parameter file

  function automatic void fail(input string path, input int line, input string what);
    $fatal(1, "rinda_model: %s:%0d: %s", path, line, what);
  endfunction

  function automatic bit is_integer(input string s);
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++)
      if (s[i] < "0" || s[i] > "9") return 0;
    return 1;
  endfunction

  function automatic void set_ideal();
    for (int k = 0; k <= 64; k++) tap[k] = VREFL + (VREFH - VREFL) * k / 64.0;
    for (int k = 0; k <= 16; k++) ratio[k] = k / 16.0;
    for (int u = 0; u < 64; u++) begin
      end_low[u] = 0.0;
      end_high[u] = 0.0;
      end_given[u] = 0;
    end
    pedestal_points = 0;
    buffer_points = 0;
    has_dynamics = 1;
    slew_rise = 0.0;
    slew_fall = 0.0;
    tau_rise_ns = 0.0;
    tau_fall_ns = 0.0;
    kick_points = 0;
    kick_level_count = 0;
    open_points = 0;
    bias_start_ns = BIAS_START_NS;
    servo_start_ns = SERVO_START_NS;
  endfunction

  // count of a table's leading pairs, failing on a gap or an unpaired entry
  function automatic int table_points(input string path, input int line, input string what,
                                      input bit [MAX_POINTS-1:0] seen_a, input bit [MAX_POINTS-1:0] seen_b);
    int n;
    n = 0;
    while (n < MAX_POINTS && seen_a[n] && seen_b[n]) n++;
    for (int k = n; k < MAX_POINTS; k++)
      if (seen_a[k] || seen_b[k]) fail(path, line, {what, " table has a gap or an unpaired entry"});
    return n;
  endfunction

  function automatic void read_params(input string path);
    int fd, line, count, index, last, given;
    string text, name, field1, field2, extra;
    real value;
    bit tap_seen [0:64];
    bit ratio_seen [0:16];
    bit [MAX_POINTS-1:0] ped_in_seen;
    bit [MAX_POINTS-1:0] ped_seen;
    bit [MAX_POINTS-1:0] buf_in_seen;
    bit [MAX_POINTS-1:0] buf_seen;
    bit [MAX_POINTS-1:0] kick_from_seen;
    bit [MAX_POINTS-1:0] kick_to_seen;
    bit [MAX_POINTS-1:0] kick_seen;
    bit [MAX_POINTS-1:0] open_in_seen;
    bit [MAX_POINTS-1:0] open_seen;
    bit [3:0] dyn_seen;
    bit new_level;

    ped_in_seen = '0; ped_seen = '0; buf_in_seen = '0; buf_seen = '0;
    kick_from_seen = '0; kick_to_seen = '0; kick_seen = '0; open_in_seen = '0; open_seen = '0;
    dyn_seen = '0;
    fd = $fopen(path, "r");
    if (fd == 0) fail(path, 0, "cannot open");
    line = 0;
    while ($fgets(text, fd) > 0) begin
      line++;
      name = "";
      count = $sscanf(text, "%s %s %s %s", name, field1, field2, extra);
      if (count <= 0 || name[0] == "#") continue;
      if (count == 2) begin
        if ($sscanf(field1, "%f%s", value, extra) != 1) fail(path, line, "value is not a number");
        if (name == "column_slew_rise") begin slew_rise = value * 1e-9; dyn_seen[0] = 1; end
        else if (name == "column_slew_fall") begin slew_fall = value * 1e-9; dyn_seen[1] = 1; end
        else if (name == "column_tau_rise") begin tau_rise_ns = value * 1e9; dyn_seen[2] = 1; end
        else if (name == "column_tau_fall") begin tau_fall_ns = value * 1e9; dyn_seen[3] = 1; end
        else if (name == "bias_start") bias_start_ns = value * 1e9;
        else if (name == "servo_start") servo_start_ns = value * 1e9;
        else fail(path, line, {"unknown parameter ", name});
        continue;
      end
      if (count != 3) fail(path, line, "expected 'name value' or 'name index value'");
      if (!is_integer(field1)) fail(path, line, "index is not an integer");
      index = field1.atoi();
      if ($sscanf(field2, "%f%s", value, extra) != 1) fail(path, line, "value is not a number");
      // Icarus cannot case on a string, hence the if chain
      if (name == "tap") begin
        if (index > 64) fail(path, line, "tap index above 64");
        tap[index] = value;
        tap_seen[index] = 1;
      end else if (name == "ratio") begin
        if (index > 16) fail(path, line, "ratio index above 16");
        ratio[index] = value;
        ratio_seen[index] = 1;
      end else if (name == "end_low" || name == "end_high") begin
        if (index > 63) fail(path, line, "code U above 63");
        if (name == "end_low") end_low[index] = value;
        else end_high[index] = value;
        end_given[index] = 1;
      end else if (index >= MAX_POINTS) begin
        fail(path, line, "table index too large");
      end else if (name == "pedestal_in") begin
        pedestal_in[index] = value;
        ped_in_seen[index] = 1;
      end else if (name == "pedestal") begin
        pedestal_v[index] = value;
        ped_seen[index] = 1;
      end else if (name == "buffer_in") begin
        buffer_in[index] = value;
        buf_in_seen[index] = 1;
      end else if (name == "buffer_out") begin
        buffer_out[index] = value;
        buf_seen[index] = 1;
      end else if (name == "kick_from") begin
        kick_from[index] = value;
        kick_from_seen[index] = 1;
      end else if (name == "kick_to") begin
        kick_to[index] = value;
        kick_to_seen[index] = 1;
      end else if (name == "kick") begin
        kick_v[index] = value;
        kick_seen[index] = 1;
      end else if (name == "open_step_in") begin
        open_in[index] = value;
        open_in_seen[index] = 1;
      end else if (name == "open_step") begin
        open_step[index] = value;
        open_seen[index] = 1;
      end else begin
        fail(path, line, {"unknown parameter ", name});
      end
    end
    $fclose(fd);

    // complete, with tables on rising inputs; taps may fall, which the gray rows judge
    for (int k = 0; k <= 64; k++) if (!tap_seen[k]) fail(path, line, $sformatf("tap %0d missing", k));
    for (int k = 0; k <= 16; k++) if (!ratio_seen[k]) fail(path, line, $sformatf("ratio %0d missing", k));
    pedestal_points = table_points(path, line, "pedestal", ped_in_seen, ped_seen);
    buffer_points = table_points(path, line, "buffer", buf_in_seen, buf_seen);
    open_points = table_points(path, line, "open_step", open_in_seen, open_seen);
    kick_points = table_points(path, line, "kick", kick_from_seen, kick_to_seen);
    if (table_points(path, line, "kick", kick_to_seen, kick_seen) != kick_points)
      fail(path, line, "kick table has a gap or an unpaired entry");
    for (int k = 1; k < pedestal_points; k++) if (pedestal_in[k] <= pedestal_in[k-1]) fail(path, line, "pedestal_in not rising");
    for (int k = 1; k < buffer_points; k++) if (buffer_in[k] <= buffer_in[k-1]) fail(path, line, "buffer_in not rising");
    for (int k = 1; k < open_points; k++) if (open_in[k] <= open_in[k-1]) fail(path, line, "open_step_in not rising");

    // The buffer's part is all or nothing: a file with none of it serves the DAC path
    // alone (gray), and a column driven under it stops the simulation.
    given = dyn_seen[0] + dyn_seen[1] + dyn_seen[2] + dyn_seen[3];
    has_dynamics = given == 4;
    if (buffer_points > 0 || given > 0 || kick_points > 0 || open_points > 0) begin
      if (buffer_points == 0) fail(path, line, "buffer table missing");
      if (!dyn_seen[0]) fail(path, line, "column_slew_rise missing");
      if (!dyn_seen[1]) fail(path, line, "column_slew_fall missing");
      if (!dyn_seen[2]) fail(path, line, "column_tau_rise missing");
      if (!dyn_seen[3]) fail(path, line, "column_tau_fall missing");
      if (kick_points == 0) fail(path, line, "kick table missing");
      if (open_points == 0) fail(path, line, "open_step table missing");
      if (slew_rise <= 0 || slew_fall <= 0 || tau_rise_ns <= 0 || tau_fall_ns <= 0)
        fail(path, line, "column slew and tau must be positive");
    end

    // kick levels: every new level of the table, each with two steps or more
    kick_level_count = 0;
    for (int k = 0; k < kick_points; k++) begin
      new_level = 1;
      for (int j = 0; j < kick_level_count; j++) if (kick_levels[j] == kick_to[k]) new_level = 0;
      if (new_level) begin
        kick_levels[kick_level_count] = kick_to[k];
        kick_level_count++;
      end
    end
    for (int i = 0; i < kick_level_count; i++)
      for (int j = kick_level_count - 1; j > i; j--)
        if (kick_levels[j] < kick_levels[j-1]) begin
          value = kick_levels[j]; kick_levels[j] = kick_levels[j-1]; kick_levels[j-1] = value;
        end
    for (int i = 0; i < kick_level_count; i++) begin
      count = 0;
      for (int k = 0; k < kick_points; k++) if (kick_to[k] == kick_levels[i]) count++;
      if (count < 2) fail(path, line, $sformatf("kick table has one step only to %.4f V", kick_levels[i]));
    end
    if (kick_points > 0 && kick_level_count < 2) fail(path, line, "kick table has one level only");

    // end offsets between the given codes
    last = -1;
    for (int u = 0; u < 64; u++) begin
      if (!end_given[u]) continue;
      if (last < 0 && u != 0) fail(path, line, "end offsets must start at code U = 0");
      for (int v = last + 1; v < u; v++) begin
        end_low[v]  = end_low[last]  + (end_low[u]  - end_low[last])  * (v - last) / (u - last);
        end_high[v] = end_high[last] + (end_high[u] - end_high[last]) * (v - last) / (u - last);
      end
      last = u;
    end
    if (last >= 0 && last != 63) fail(path, line, "end offsets must end at code U = 63");
    if (buffer_points == 0) $display("rinda_model: %s has no buffer part, columns cannot be driven", path);
  endfunction

  function automatic void load();
    string path;
    if (loaded) return;
    loaded = 1;
    set_ideal();
    if ($value$plusargs("rinda_params=%s", path)) read_params(path);
  endfunction

  // transfer

  function automatic real line_through(input real x, input real x0, input real x1,
                                      input real y0, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real dac_of_code(input int code);
    int u, l;
    real low, high;
    load();
    u = code / 16;
    l = code % 16;
    low  = tap[u]   + end_low[u];
    high = tap[u+1] + end_high[u];
    return low + ratio[l] * (high - low);
  endfunction

  function automatic real pedestal_of(input real v);
    load();
    if (pedestal_points == 0) return 0.0;
    // flat beyond the measured levels
    if (v <= pedestal_in[0]) return pedestal_v[0];
    for (int k = 1; k < pedestal_points; k++)
      if (v <= pedestal_in[k])
        return line_through(v, pedestal_in[k-1], pedestal_in[k], pedestal_v[k-1], pedestal_v[k]);
    return pedestal_v[pedestal_points-1];
  endfunction

  function automatic real buffer_of(input real v);
    load();
    if (buffer_points == 0) return v;
    // flat offset beyond the measured range
    if (v <= buffer_in[0]) return v + buffer_out[0] - buffer_in[0];
    if (v >= buffer_in[buffer_points-1]) return v + buffer_out[buffer_points-1] - buffer_in[buffer_points-1];
    for (int k = 1; k < buffer_points; k++)
      if (v <= buffer_in[k])
        return line_through(v, buffer_in[k-1], buffer_in[k], buffer_out[k-1], buffer_out[k]);
    return v;
  endfunction

  function automatic real open_step_of(input real v);
    load();
    if (open_points == 0) return 0.0;
    if (v <= open_in[0]) return open_step[0];
    for (int k = 1; k < open_points; k++)
      if (v <= open_in[k])
        return line_through(v, open_in[k-1], open_in[k], open_step[k-1], open_step[k]);
    return open_step[open_points-1];
  endfunction

  // Kick at one measured new level against the step (new - previous), linear between the
  // measured steps and flat beyond them.
  function automatic real kick_at_level(input int level, input real step);
    real below_step, above_step, below_kick, above_kick, s;
    bit have_below, have_above;
    have_below = 0;
    have_above = 0;
    for (int k = 0; k < kick_points; k++) begin
      if (kick_to[k] != kick_levels[level]) continue;
      s = kick_to[k] - kick_from[k];
      if (s <= step && (!have_below || s > below_step)) begin
        have_below = 1; below_step = s; below_kick = kick_v[k];
      end
      if (s > step && (!have_above || s < above_step)) begin
        have_above = 1; above_step = s; above_kick = kick_v[k];
      end
    end
    if (!have_above) return below_kick;
    if (!have_below) return above_kick;
    return line_through(step, below_step, above_step, below_kick, above_kick);
  endfunction

  // held-node offset after a sample of v_new on a buffer last at v_from
  function automatic real kick_of(input real v_from, input real v_new);
    load();
    if (kick_points == 0) return 0.0;
    if (v_new <= kick_levels[0]) return kick_at_level(0, v_new - v_from);
    for (int i = 1; i < kick_level_count; i++)
      if (v_new <= kick_levels[i])
        return line_through(v_new, kick_levels[i-1], kick_levels[i],
                            kick_at_level(i-1, v_new - v_from), kick_at_level(i, v_new - v_from));
    return kick_at_level(kick_level_count-1, v_new - v_from);
  endfunction

  // held node after a sample of the code on a buffer last at v_from
  function automatic real held_after(input int code, input real v_from);
    real v;
    v = dac_of_code(code);
    return v + pedestal_of(v) + kick_of(v_from, v);
  endfunction

  // settled held node after a sample of the code on a buffer already at it
  function automatic real held_of_code(input int code);
    real v;
    v = dac_of_code(code);
    return held_after(code, v + pedestal_of(v));
  endfunction

  function automatic real far_of_code(input int code);
    return buffer_of(held_of_code(code));
  endfunction

  // one column update of STEP_NS towards target
  function automatic real column_step(input real v, input real target);
    real d, change, limit;
    d = target - v;
    if (d >= 0) begin
      if (tau_rise_ns <= 0) return target;
      change = d * (1.0 - $exp(-STEP_NS / tau_rise_ns));
      limit = slew_rise * STEP_NS;
      if (change > limit) change = limit;
    end else begin
      if (tau_fall_ns <= 0) return target;
      change = d * (1.0 - $exp(-STEP_NS / tau_fall_ns));
      limit = -slew_fall * STEP_NS;
      if (change < limit) change = limit;
    end
    return v + change;
  endfunction

  // Largest |column - far_of_code| that a column closed for closed_ns after a full-scale
  // step in either direction can show at its opening: what is left of the step, the
  // spread of the kick over the previous levels, and the opening step.
  function automatic real settle_bound(input real closed_ns);
    real residual, kick_spread, step_worst, v, lo, hi, from, to, x;
    load();
    lo = buffer_of(held_of_code(0));
    hi = buffer_of(held_of_code(1023));
    residual = 0.0;
    for (int dir = 0; dir < 2; dir++) begin
      v = dir ? lo : hi;
      for (int n = 0; n * STEP_NS < closed_ns; n++) v = column_step(v, dir ? hi : lo);
      x = (dir ? hi : lo) - v;
      if (x < 0) x = -x;
      if (x > residual) residual = x;
    end
    kick_spread = 0.0;
    step_worst = 0.0;
    for (int i = 0; i <= 16; i++) begin
      to = dac_of_code(1023 * i / 16);
      x = open_step_of(to);
      if (x < 0) x = -x;
      if (x > step_worst) step_worst = x;
      // the power-up hold of 0 V among the previous levels
      for (int j = -1; j <= 16; j++) begin
        from = j < 0 ? 0.0 : dac_of_code(1023 * j / 16);
        x = kick_of(from, to) - kick_of(to, to);
        if (x < 0) x = -x;
        if (x > kick_spread) kick_spread = x;
      end
    end
    return residual + kick_spread + step_worst;
  endfunction

  // enables: the held value is valid once the bias has run bias_start_ns and the servo
  // servo_start_ns after both ref_en and a ready bias

  realtime t_bias_on = -1, t_ref_on = -1;
  always @(bias_en) t_bias_on = bias_en === 1'b1 ? $realtime : -1;
  always @(ref_en)  t_ref_on  = ref_en  === 1'b1 ? $realtime : -1;

  // enables tied high from time 0 give no event to the blocks above
  initial begin
    #0.001;
    if (bias_en === 1'b1 && t_bias_on < 0) t_bias_on = 0.0;
    if (ref_en === 1'b1 && t_ref_on < 0) t_ref_on = 0.0;
  end

  function automatic real ready_time_ns();
    real bias_ready, ref_start;
    load();
    if (t_bias_on < 0 || t_ref_on < 0 || buf_en !== 1'b1) return 1e30;
    bias_ready = t_bias_on + bias_start_ns;
    ref_start = t_ref_on > bias_ready ? t_ref_on : bias_ready;
    return ref_start + servo_start_ns;
  endfunction

  function automatic bit awake();
    return $realtime >= ready_time_ns();
  endfunction

  // sample gates

  for (genvar k = 0; k < 4; k++) begin : gate
    real from;      // held value after the gate's previous sample, the buffer's level
    bit  valid;
    initial begin
      hold[k+1] = 0.0;
      from = 0.0;
      valid = 0;
    end

    always @(posedge samp[k]) begin
      valid = awake();
      if (!valid) begin
        early_samples++;
        $display("rinda_model: at %0t samp[%0d] closes %.1f ns before the slice is awake", $realtime, k,
                 ready_time_ns() < 1e29 ? ready_time_ns() - $realtime : -1.0);
      end
    end

    // an early sample leaves the held node at 0 V, far from any code
    always @(dac or samp[k])
      if (samp[k] === 1'b1 && !$isunknown(dac)) hold[k+1] = awake() ? dac_of_code(dac) : 0.0;

    always @(negedge samp[k])
      if (!$isunknown(dac)) begin
        hold[k+1] = valid && awake() ? held_after(dac, from) : 0.0;
        from = hold[k+1];
      end

    always @(out_a[k] or out_b[k])
      if (out_a[k] === 1'b1 && out_b[k] === 1'b1) begin
        overlaps++;
        $display("rinda_model: at %0t out_a[%0d] and out_b[%0d] are both closed", $realtime, k, k);
      end

    always @(negedge out_a[k])
      if (buf_en) col[2*k+1] += open_step_of(col[2*k+1]);
  end

  // columns

  initial for (int c = 1; c <= 8; c++) col[c] = 0.0;

  always #(STEP_NS) begin
    bit closed;
    load();
    if (buf_en)
      for (int c = 1; c <= 8; c++) begin
        closed = (c % 2 == 1) ? (out_a[(c-1)/2] === 1'b1) : (out_b[(c-1)/2] === 1'b1);
        if (closed) begin
          if (!has_dynamics) $fatal(1, "rinda_model: column %0d driven, but the parameter file has no column dynamics", c);
          col[c] = column_step(col[c], buffer_of(hold[(c+1)/2]));
        end
      end
  end

endmodule
