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
  // column update interval; each update is the exact first-order step
  localparam real STEP_NS = 5.0;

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

  real column_tau_ns;

  bit loaded = 0;
  int overlaps = 0;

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
    column_tau_ns = 300.0;
  endfunction

  function automatic void read_params(input string path);
    int fd, line, count, index, last;
    string text, name, field1, field2, extra;
    real value;
    bit tap_seen [0:64];
    bit ratio_seen [0:16];
    bit ped_in_seen [0:MAX_POINTS-1];
    bit ped_seen [0:MAX_POINTS-1];
    bit buf_in_seen [0:MAX_POINTS-1];
    bit buf_seen [0:MAX_POINTS-1];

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
        if (name == "column_tau") column_tau_ns = value * 1e9;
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
      end else begin
        fail(path, line, {"unknown parameter ", name});
      end
    end
    $fclose(fd);

    // complete, with tables on rising inputs; taps may fall, which the gray rows judge
    for (int k = 0; k <= 64; k++) if (!tap_seen[k]) fail(path, line, $sformatf("tap %0d missing", k));
    for (int k = 0; k <= 16; k++) if (!ratio_seen[k]) fail(path, line, $sformatf("ratio %0d missing", k));
    pedestal_points = 0;
    while (pedestal_points < MAX_POINTS && ped_in_seen[pedestal_points] && ped_seen[pedestal_points])
      pedestal_points++;
    buffer_points = 0;
    while (buffer_points < MAX_POINTS && buf_in_seen[buffer_points] && buf_seen[buffer_points])
      buffer_points++;
    for (int k = 0; k < MAX_POINTS; k++) begin
      if ((ped_in_seen[k] || ped_seen[k]) && k >= pedestal_points) fail(path, line, "pedestal table has a gap or an unpaired entry");
      if ((buf_in_seen[k] || buf_seen[k]) && k >= buffer_points) fail(path, line, "buffer table has a gap or an unpaired entry");
    end
    for (int k = 1; k < pedestal_points; k++) if (pedestal_in[k] <= pedestal_in[k-1]) fail(path, line, "pedestal_in not rising");
    for (int k = 1; k < buffer_points; k++) if (buffer_in[k] <= buffer_in[k-1]) fail(path, line, "buffer_in not rising");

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
    if (buffer_points == 0) $display("rinda_model: %s has no buffer table, the buffers are ideal", path);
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

  function automatic real held_of_code(input int code);
    real v;
    v = dac_of_code(code);
    return v + pedestal_of(v);
  endfunction

  function automatic real far_of_code(input int code);
    return buffer_of(held_of_code(code));
  endfunction

  // sample gates

  for (genvar k = 0; k < 4; k++) begin : gate
    initial hold[k+1] = 0.0;

    always @(dac or samp[k] or buf_en)
      if (buf_en && samp[k] === 1'b1 && !$isunknown(dac)) hold[k+1] = dac_of_code(dac);

    always @(negedge samp[k])
      if (buf_en && !$isunknown(dac)) hold[k+1] = held_of_code(dac);

    always @(out_a[k] or out_b[k])
      if (out_a[k] === 1'b1 && out_b[k] === 1'b1) begin
        overlaps++;
        $display("rinda_model: at %0t out_a[%0d] and out_b[%0d] are both closed", $realtime, k, k);
      end
  end

  // columns

  initial for (int c = 1; c <= 8; c++) col[c] = 0.0;

  always #(STEP_NS) begin
    real decay, target;
    bit closed;
    load();
    decay = $exp(-STEP_NS / column_tau_ns);
    if (buf_en)
      for (int c = 1; c <= 8; c++) begin
        closed = (c % 2 == 1) ? (out_a[(c-1)/2] === 1'b1) : (out_b[(c-1)/2] === 1'b1);
        if (closed) begin
          target = buffer_of(hold[(c+1)/2]);
          col[c] = target + (col[c] - target) * decay;
        end
      end
  end

endmodule
