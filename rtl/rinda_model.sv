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
  localparam real STEP_NS = 5.0;

  // panel column of bench/panel.spice
  localparam int  SECTIONS = 10;
  localparam real SECTION_R = 650.0;
  localparam real SECTION_C = 3.5e-12;
  localparam int  AUGMENTED = SECTIONS + 1;
  localparam int  MAX_SWITCH = 32;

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

  // buffer output, output switch and column; without a parameter file the columns take
  // their buffer's value at once
  bit  has_dynamics;
  bit  ideal_columns;
  real buffer_tau_ns;
  // rinda_dac's code delay: a new code reaches the sampling gate this long after dac moves
  real code_delay_ns;
  real slew_rise_in [0:MAX_POINTS-1];
  real slew_rise_v  [0:MAX_POINTS-1];   // V/ns
  int  slew_rise_points;
  real slew_fall_in [0:MAX_POINTS-1];
  real slew_fall_v  [0:MAX_POINTS-1];
  int  slew_fall_points;
  real switch_in [0:MAX_SWITCH-1];
  real switch_r  [0:MAX_SWITCH-1];
  int  switch_points;

  // one step of the column ladder, x' = Ad x + Bd u, for an open switch and for a closed
  // one at each switch level (row-major, SECTIONS x SECTIONS a matrix)
  real open_ad   [0:SECTIONS*SECTIONS-1];
  real closed_ad [0:MAX_SWITCH*SECTIONS*SECTIONS-1];
  real closed_bd [0:MAX_SWITCH*SECTIONS-1];

  // ladder nodes of columns 1 to 8 from near to far end, and buffer outputs 1 to 4;
  // index 0 of each is settle_bound's own
  real node [0:9*SECTIONS-1];
  real out_v [0:4];
  real next_node [0:SECTIONS-1];

  // matrix exponential work space
  real expm_m     [0:AUGMENTED*AUGMENTED-1];
  real expm_term  [0:AUGMENTED*AUGMENTED-1];
  real expm_sum   [0:AUGMENTED*AUGMENTED-1];
  real expm_work  [0:AUGMENTED*AUGMENTED-1];

  // held-node kick against (previous, new) level, out_a opening step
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
    ideal_columns = 1;
    buffer_tau_ns = 0.0;
    code_delay_ns = 0.0;
    slew_rise_points = 0;
    slew_fall_points = 0;
    switch_points = 0;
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
    bit [MAX_POINTS-1:0] rise_in_seen;
    bit [MAX_POINTS-1:0] rise_seen;
    bit [MAX_POINTS-1:0] fall_in_seen;
    bit [MAX_POINTS-1:0] fall_seen;
    bit [MAX_POINTS-1:0] switch_in_seen;
    bit [MAX_POINTS-1:0] switch_seen;
    bit tau_seen;
    bit delay_seen;
    bit new_level;

    ped_in_seen = '0; ped_seen = '0; buf_in_seen = '0; buf_seen = '0;
    kick_from_seen = '0; kick_to_seen = '0; kick_seen = '0; open_in_seen = '0; open_seen = '0;
    rise_in_seen = '0; rise_seen = '0; fall_in_seen = '0; fall_seen = '0;
    switch_in_seen = '0; switch_seen = '0;
    tau_seen = 0;
    delay_seen = 0;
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
        if (name == "buffer_tau") begin buffer_tau_ns = value * 1e9; tau_seen = 1; end
        else if (name == "code_delay") begin code_delay_ns = value * 1e9; delay_seen = 1; end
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
      end else if (name == "slew_rise_in") begin
        slew_rise_in[index] = value;
        rise_in_seen[index] = 1;
      end else if (name == "slew_rise") begin
        slew_rise_v[index] = value * 1e-9;
        rise_seen[index] = 1;
      end else if (name == "slew_fall_in") begin
        slew_fall_in[index] = value;
        fall_in_seen[index] = 1;
      end else if (name == "slew_fall") begin
        slew_fall_v[index] = value * 1e-9;
        fall_seen[index] = 1;
      end else if (name == "switch_in" || name == "switch_r") begin
        if (index >= MAX_SWITCH) fail(path, line, "switch table index too large");
        if (name == "switch_in") begin switch_in[index] = value; switch_in_seen[index] = 1; end
        else begin switch_r[index] = value; switch_seen[index] = 1; end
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
    slew_rise_points = table_points(path, line, "slew_rise", rise_in_seen, rise_seen);
    slew_fall_points = table_points(path, line, "slew_fall", fall_in_seen, fall_seen);
    switch_points = table_points(path, line, "switch", switch_in_seen, switch_seen);
    kick_points = table_points(path, line, "kick", kick_from_seen, kick_to_seen);
    if (table_points(path, line, "kick", kick_to_seen, kick_seen) != kick_points)
      fail(path, line, "kick table has a gap or an unpaired entry");
    for (int k = 1; k < pedestal_points; k++) if (pedestal_in[k] <= pedestal_in[k-1]) fail(path, line, "pedestal_in not rising");
    for (int k = 1; k < buffer_points; k++) if (buffer_in[k] <= buffer_in[k-1]) fail(path, line, "buffer_in not rising");
    for (int k = 1; k < open_points; k++) if (open_in[k] <= open_in[k-1]) fail(path, line, "open_step_in not rising");
    for (int k = 1; k < slew_rise_points; k++) if (slew_rise_in[k] <= slew_rise_in[k-1]) fail(path, line, "slew_rise_in not rising");
    for (int k = 1; k < slew_fall_points; k++) if (slew_fall_in[k] <= slew_fall_in[k-1]) fail(path, line, "slew_fall_in not rising");
    for (int k = 1; k < switch_points; k++) if (switch_in[k] <= switch_in[k-1]) fail(path, line, "switch_in not rising");

    // The buffer's part is all or nothing: a file with none of it serves the DAC path
    // alone (gray), and a column driven under it stops the simulation.
    ideal_columns = 0;
    given = (buffer_points > 0) + tau_seen + (slew_rise_points > 0) + (slew_fall_points > 0)
          + (switch_points > 0) + (kick_points > 0) + (open_points > 0) + delay_seen;
    has_dynamics = given == 8;
    if (given > 0) begin
      if (buffer_points == 0) fail(path, line, "buffer table missing");
      if (!tau_seen) fail(path, line, "buffer_tau missing");
      if (slew_rise_points == 0) fail(path, line, "slew_rise table missing");
      if (slew_fall_points == 0) fail(path, line, "slew_fall table missing");
      if (switch_points == 0) fail(path, line, "switch table missing");
      if (kick_points == 0) fail(path, line, "kick table missing");
      if (open_points == 0) fail(path, line, "open_step table missing");
      if (!delay_seen) fail(path, line, "code_delay missing");
      if (code_delay_ns < 0) fail(path, line, "code_delay must not be negative");
      if (buffer_tau_ns <= 0) fail(path, line, "buffer_tau must be positive");
      for (int k = 0; k < slew_rise_points; k++) if (slew_rise_v[k] <= 0) fail(path, line, "slew_rise must be positive");
      for (int k = 0; k < slew_fall_points; k++) if (slew_fall_v[k] <= 0) fail(path, line, "slew_fall must be positive");
      for (int k = 0; k < switch_points; k++) if (switch_r[k] < 0) fail(path, line, "switch_r must not be negative");
      prepare_ladder();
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

  // column ladder

  // expm_m = exp(expm_m), scaling and squaring of a Taylor series
  function automatic void matrix_exp();
    real norm, row, scale;
    int squarings;
    localparam int N = AUGMENTED;
    norm = 0.0;
    for (int i = 0; i < N; i++) begin
      row = 0.0;
      for (int j = 0; j < N; j++) row += expm_m[i*N+j] < 0 ? -expm_m[i*N+j] : expm_m[i*N+j];
      if (row > norm) norm = row;
    end
    squarings = 0;
    scale = 1.0;
    while (norm * scale > 0.5) begin
      scale = scale / 2.0;
      squarings++;
    end
    for (int i = 0; i < N*N; i++) begin
      expm_m[i] = expm_m[i] * scale;
      expm_term[i] = (i / N == i % N) ? 1.0 : 0.0;
      expm_sum[i] = expm_term[i];
    end

    // 12 terms leave under 1e-13 at a norm of 0.5
    for (int k = 1; k <= 12; k++) begin
      for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) begin
          row = 0.0;
          for (int m = 0; m < N; m++) row += expm_term[i*N+m] * expm_m[m*N+j];
          expm_work[i*N+j] = row / k;
        end
      for (int i = 0; i < N*N; i++) begin
        expm_term[i] = expm_work[i];
        expm_sum[i] += expm_work[i];
      end
    end

    for (int s = 0; s < squarings; s++) begin
      for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) begin
          row = 0.0;
          for (int m = 0; m < N; m++) row += expm_sum[i*N+m] * expm_sum[m*N+j];
          expm_work[i*N+j] = row;
        end
      for (int i = 0; i < N*N; i++) expm_sum[i] = expm_work[i];
    end
    for (int i = 0; i < N*N; i++) expm_m[i] = expm_sum[i];
  endfunction

  // exp([A B; 0 0] h) holds Ad and Bd of one step and needs no inverse of A, which is
  // singular for the open column
  function automatic void ladder_exp(input bit closed, input real r_switch);
    real g, g_in;
    localparam int N = AUGMENTED;
    g = 1.0 / SECTION_R;
    for (int i = 0; i < N*N; i++) expm_m[i] = 0.0;
    for (int i = 0; i < SECTIONS - 1; i++) begin
      expm_m[i*N+i]         -= g;
      expm_m[i*N+i+1]       += g;
      expm_m[(i+1)*N+i+1]   -= g;
      expm_m[(i+1)*N+i]     += g;
    end
    if (closed) begin
      g_in = 1.0 / (r_switch + SECTION_R);
      expm_m[0] -= g_in;
      expm_m[SECTIONS] = g_in;
    end
    for (int i = 0; i < SECTIONS*N; i++) expm_m[i] = expm_m[i] * STEP_NS * 1e-9 / SECTION_C;
    matrix_exp();
  endfunction

  function automatic void prepare_ladder();
    localparam int N = AUGMENTED;
    ladder_exp(0, 0.0);
    for (int i = 0; i < SECTIONS; i++)
      for (int j = 0; j < SECTIONS; j++) open_ad[i*SECTIONS+j] = expm_m[i*N+j];
    for (int k = 0; k < switch_points; k++) begin
      ladder_exp(1, switch_r[k]);
      for (int i = 0; i < SECTIONS; i++) begin
        for (int j = 0; j < SECTIONS; j++)
          closed_ad[(k*SECTIONS+i)*SECTIONS+j] = expm_m[i*N+j];
        closed_bd[k*SECTIONS+i] = expm_m[i*N+SECTIONS];
      end
    end
  endfunction

  // slew rate at a level, linear between the measured levels and flat beyond them
  function automatic real slew_at(input real v, input bit rising);
    if (rising) begin
      if (v <= slew_rise_in[0]) return slew_rise_v[0];
      for (int k = 1; k < slew_rise_points; k++)
        if (v <= slew_rise_in[k])
          return line_through(v, slew_rise_in[k-1], slew_rise_in[k], slew_rise_v[k-1], slew_rise_v[k]);
      return slew_rise_v[slew_rise_points-1];
    end
    if (v <= slew_fall_in[0]) return slew_fall_v[0];
    for (int k = 1; k < slew_fall_points; k++)
      if (v <= slew_fall_in[k])
        return line_through(v, slew_fall_in[k-1], slew_fall_in[k], slew_fall_v[k-1], slew_fall_v[k]);
    return slew_fall_v[slew_fall_points-1];
  endfunction

  // buffer output after one step towards target
  function automatic real buffer_step(input real v, input real target);
    real d, change, limit;
    d = target - v;
    change = d * (1.0 - $exp(-STEP_NS / buffer_tau_ns));
    if (d >= 0) begin
      limit = slew_at(v, 1) * STEP_NS;
      if (change > limit) change = limit;
    end else begin
      limit = -slew_at(v, 0) * STEP_NS;
      if (change < limit) change = limit;
    end
    return v + change;
  endfunction

  // One step of column c's ladder from input u, the buffer output's mean over the step.
  // A closed switch takes its resistance at u: the step is taken with the matrices of
  // the two switch levels around u and weighted between them.
  function automatic void ladder_step(input int c, input real u, input bit closed);
    int base, k;
    real w, sum, lo, hi, y;
    base = c * SECTIONS;
    lo = node[base];
    hi = node[base];
    for (int i = 1; i < SECTIONS; i++) begin
      if (node[base+i] < lo) lo = node[base+i];
      if (node[base+i] > hi) hi = node[base+i];
    end
    if (closed) begin
      if (u < lo) lo = u;
      if (u > hi) hi = u;
    end
    // a settled column stays as it is, so that rounding never moves it
    if (hi - lo < 1e-12) return;

    if (!closed) begin
      for (int i = 0; i < SECTIONS; i++) begin
        sum = 0.0;
        for (int j = 0; j < SECTIONS; j++) sum += open_ad[i*SECTIONS+j] * node[base+j];
        next_node[i] = sum;
      end
    end else begin
      k = 0;
      w = 0.0;
      if (u >= switch_in[switch_points-1]) k = switch_points - 1;
      else if (u > switch_in[0]) begin
        while (switch_in[k+1] < u) k++;
        w = (u - switch_in[k]) / (switch_in[k+1] - switch_in[k]);
      end
      for (int i = 0; i < SECTIONS; i++) begin
        sum = closed_bd[k*SECTIONS+i] * u;
        for (int j = 0; j < SECTIONS; j++) sum += closed_ad[(k*SECTIONS+i)*SECTIONS+j] * node[base+j];
        if (w > 0) begin
          y = closed_bd[(k+1)*SECTIONS+i] * u;
          for (int j = 0; j < SECTIONS; j++) y += closed_ad[((k+1)*SECTIONS+i)*SECTIONS+j] * node[base+j];
          sum = (1.0 - w) * sum + w * y;
        end
        next_node[i] = sum;
      end
    end
    for (int i = 0; i < SECTIONS; i++) node[base+i] = next_node[i];
  endfunction

  function automatic void ladder_set(input int c, input real v);
    for (int i = 0; i < SECTIONS; i++) node[c*SECTIONS+i] = v;
  endfunction

  function automatic void ladder_shift(input int c, input real dv);
    for (int i = 0; i < SECTIONS; i++) node[c*SECTIONS+i] += dv;
  endfunction

  function automatic real far_end(input int c);
    return node[c*SECTIONS+SECTIONS-1];
  endfunction

  // mean of column c's nodes, its charge over its capacitance, which an open switch keeps
  function automatic real column_mean(input int c);
    real sum;
    if (ideal_columns || !has_dynamics) return col[c];
    sum = 0.0;
    for (int i = 0; i < SECTIONS; i++) sum += node[c*SECTIONS+i];
    return sum / SECTIONS;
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

  // Largest |column - far_of_code| that a column closed for closed_ns after a full-scale
  // step in either direction can show at its opening: what is left of the step, the
  // spread of the kick over the previous levels, and the opening step.
  function automatic real settle_bound(input real closed_ns);
    real residual, kick_spread, step_worst, v, lo, hi, from, to, x;
    load();
    lo = buffer_of(held_of_code(0));
    hi = buffer_of(held_of_code(1023));
    residual = 0.0;
    if (!ideal_columns && has_dynamics)
      for (int dir = 0; dir < 2; dir++) begin
        // settle_bound's own buffer and column, index 0
        out_v[0] = dir ? lo : hi;
        ladder_set(0, out_v[0]);
        for (int n = 0; n * STEP_NS < closed_ns; n++) begin
          v = buffer_step(out_v[0], dir ? hi : lo);
          ladder_step(0, 0.5 * (out_v[0] + v), 1);
          out_v[0] = v;
        end
        x = (dir ? hi : lo) - far_end(0);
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

  // the code as the gates see it: code_delay_ns after dac (each change kept, as a
  // transport delay), or dac itself where the delay is 0; the gates follow it while closed
  logic [9:0] dac_late;
  initial begin
    #0;
    load();
    if (code_delay_ns > 0) dac_late <= #(code_delay_ns) dac;
  end
  always @(dac) begin
    load();
    if (code_delay_ns > 0) dac_late <= #(code_delay_ns) dac;
  end
  wire [9:0] dac_seen = code_delay_ns > 0 ? dac_late : dac;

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
    always @(dac_seen or samp[k])
      if (samp[k] === 1'b1 && !$isunknown(dac_seen)) hold[k+1] = awake() ? dac_of_code(dac_seen) : 0.0;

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

    // the opening step moves every node alike, so the far end reads it at once and keeps it
    always @(negedge out_a[k])
      if (buf_en) begin
        if (!ideal_columns && has_dynamics) ladder_shift(2*k+1, open_step_of(col[2*k+1]));
        col[2*k+1] += open_step_of(col[2*k+1]);
      end
  end

  // buffer outputs and columns

  initial begin
    for (int c = 1; c <= 8; c++) col[c] = 0.0;
    for (int i = 0; i < 9*SECTIONS; i++) node[i] = 0.0;
    for (int b = 0; b <= 4; b++) out_v[b] = 0.0;
  end

  always #(STEP_NS) begin
    bit closed;
    real target, after, u;
    load();
    for (int b = 1; b <= 4; b++) begin
      u = out_v[b];
      if (buf_en) begin
        target = buffer_of(hold[b]);
        if (ideal_columns) out_v[b] = target;
        else if (has_dynamics) begin
          after = buffer_step(out_v[b], target);
          u = 0.5 * (out_v[b] + after);
          out_v[b] = after;
        end
      end
      for (int c = 2*b - 1; c <= 2*b; c++) begin
        closed = buf_en && ((c % 2 == 1) ? (out_a[b-1] === 1'b1) : (out_b[b-1] === 1'b1));
        if (closed && !has_dynamics)
          $fatal(1, "rinda_model: column %0d driven, but the parameter file has no column dynamics", c);
        if (ideal_columns) begin
          if (closed) col[c] = target;
        end else if (has_dynamics) begin
          ladder_step(c, u, closed);
          col[c] = far_end(c);
        end
      end
    end
  end

endmodule
