// agree_codes: far end of column 1 from rinda_model at the agreement bench's points
// Each slot is the sequencer's a_1 on gate 1: the code changes as samp and out_a close,
// samp opens after sample_ns and out_a after closed_ns. The points file gives, a line each,
// the point, its slot, its code and its read time after the closing in ns.

`timescale 1ns/1ps

module agree_codes;
  localparam int MAX_POINTS = 64;

  logic [9:0] dac = '0;
  logic [3:0] samp = '0, out_a = '0, out_b = '0;
  logic ref_en = 1'b0, buf_en = 1'b0, bias_en = 1'b0;
  real hold [1:4];
  real col [1:8];

  rinda_model model (.*);

  int  point_slot [0:MAX_POINTS-1];
  int  point_code [0:MAX_POINTS-1];
  real point_after [0:MAX_POINTS-1];
  int  points;

  function automatic real plus_real(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "agree_codes: no +%s=NS", name);
    return v;
  endfunction

  task automatic read_points(input string path);
    int fd, n, count, p, s, c;
    real a;
    string text;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "agree_codes: cannot read %s", path);
    n = 0;
    while ($fgets(text, fd) > 0) begin
      count = $sscanf(text, "%d %d %d %f", p, s, c, a);
      if (count != 4 || p != n || n >= MAX_POINTS || c < 0 || c > 1023 || a <= 0)
        $fatal(1, "agree_codes: %s: line %0d unparsed or out of order", path, n + 1);
      if (n > 0 && (s < point_slot[n-1] || (s == point_slot[n-1] && a <= point_after[n-1])))
        $fatal(1, "agree_codes: %s: point %0d not in time order", path, n);
      point_slot[n] = s;
      point_code[n] = c;
      point_after[n] = a;
      n++;
    end
    $fclose(fd);
    if (n == 0) $fatal(1, "agree_codes: %s has no point", path);
    points = n;
  endtask

  initial begin
    string path, listing;
    int fd, p, slots;
    real first_ns, slot_ns, sample_ns, closed_ns, on_ns, t0, t_next;
    bit samp_open, out_open;

    if (!$value$plusargs("result=%s", path)) $fatal(1, "agree_codes: no +result=PATH");
    if (!$value$plusargs("points=%s", listing)) $fatal(1, "agree_codes: no +points=PATH");
    first_ns = plus_real("first_ns");
    slot_ns = plus_real("slot_ns");
    sample_ns = plus_real("sample_ns");
    closed_ns = plus_real("closed_ns");
    on_ns = plus_real("on_ns");
    read_points(listing);
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "agree_codes: cannot write %s", path);

    #(on_ns);
    {ref_en, buf_en, bias_en} = 3'b111;

    // slots in turn, with the events of each in time order
    p = 0;
    slots = point_slot[points-1] + 1;
    for (int s = 0; s < slots; s++) begin
      t0 = first_ns + s * slot_ns;
      #(t0 - $realtime);
      while (p < points && point_slot[p] < s) p++;
      if (p < points && point_slot[p] == s) dac = point_code[p][9:0];
      samp[0] = 1'b1;
      out_a[0] = 1'b1;
      samp_open = 0;
      out_open = 0;
      forever begin
        t_next = t0 + slot_ns;
        if (!samp_open) t_next = t0 + sample_ns;
        else if (!out_open) t_next = t0 + closed_ns;
        if (p < points && point_slot[p] == s && t0 + point_after[p] <= t_next) begin
          #(t0 + point_after[p] - $realtime);
          $fdisplay(fd, "%0d %0d %.9e", p, point_code[p], col[1]);
          p++;
        end else if (t_next < t0 + slot_ns) begin
          #(t_next - $realtime);
          if (!samp_open) begin samp[0] = 1'b0; samp_open = 1; end
          else begin out_a[0] = 1'b0; out_open = 1; end
        end else break;
      end
    end
    $fclose(fd);
    if (p != points) $fatal(1, "agree_codes: %0d of %0d points read", p, points);
    if (model.early_samples != 0) $fatal(1, "agree_codes: %0d samples before the slice was awake", model.early_samples);
    $finish;
  end
endmodule
