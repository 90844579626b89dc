// rinda_seq_cosim: d_cosim wrapper with the slice bench's line source (bench code)
// d_cosim maps the first bit of each list in the deck to the vector's MSB:
// din = {clk, rst_n, en}, dout = {dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready}.
`timescale 1ns/1ps

module rinda_seq_cosim (
    input  wire [2:0]  din,
    output wire [25:0] dout
);
  wire clk = din[2], rst_n = din[1], en = din[0];

  logic        load;
  logic [79:0] code;
  wire  [9:0]  dac;
  wire  [3:0]  samp, out_a, out_b;
  wire         ref_en, buf_en, bias_en, ready;

  rinda_seq u_seq (
      .clk, .rst_n, .en, .load, .code,
      .dac, .samp, .out_a, .out_b, .ref_en, .buf_en, .bias_en, .ready
  );

  assign dout = {dac, samp, out_a, out_b, ref_en, buf_en, bias_en, ready};

  // ---- the bench's pattern source
  localparam int LINE = 109;
  parameter LINES_FILE = "tests/cases/slice_lines.txt";
  logic [79:0] lines_mem [0:255];
  int nlines = 0;

  initial begin : read_case
    int fd, n, got, cut;
    int c [8];
    string text;
    fd = $fopen(LINES_FILE, "r");
    if (fd == 0) begin
      $display("Error: rinda_seq_cosim: cannot read %s", LINES_FILE);
      $finish;
    end
    n = 0;
    while ($fgets(text, fd) > 0) begin
      n++;
      cut = text.len();
      for (int i = text.len() - 1; i >= 0; i--) if (text[i] == "#") cut = i;
      if (cut == 0) text = "";
      else text = text.substr(0, cut - 1);
      for (int i = 0; i < 8; i++) c[i] = -1;
      got = $sscanf(text, "%d %d %d %d %d %d %d %d", c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7]);
      if (got <= 0) continue;                       // blank or comment line
      if (got != 8 || nlines > 255) begin
        $display("Error: rinda_seq_cosim: %s:%0d: a line has eight codes", LINES_FILE, n);
        $finish;
      end
      for (int i = 0; i < 8; i++) begin
        if (c[i] < 0 || c[i] > 1023) begin
          $display("Error: rinda_seq_cosim: %s:%0d: code %0d out of 0..1023", LINES_FILE, n, c[i]);
          $finish;
        end
        lines_mem[nlines][10*i +: 10] = c[i][9:0];
      end
      nlines++;
    end
    $fclose(fd);
    $display("rinda_seq_cosim: %0d lines from %s", nlines, LINES_FILE);
  end

  function automatic logic [79:0] line_code(input int n);  // n = 0, 1, ...
    return lines_mem[n];
  endfunction

  // The timing logic's line timer runs freely from reset: a `load` every 109 clocks,
  // whether or not the macro is READY (rinda_seq ignores a load before READY). A load
  // taken while ready carries the next line of the file; one before READY carries line
  // 1 and does not count. The bench's `en` time sets the phase. In the slice bench READY
  // rises two clocks after a load, so the first line starts 107.5 clocks after READY,
  // 0.1 us short of the worst phase, which the wake-ramp bench takes.
  int issued;     // lines loaded while ready
  int since;      // clocks since the line timer's last load
  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      load <= 1'b0; code <= '0; issued <= 0; since <= 0;
    end else if (since == LINE - 1) begin
      since <= 0;
      if (!ready) begin
        load <= 1'b1; code <= line_code(0); issued <= 0;
      end else if (issued < nlines) begin
        load <= 1'b1; code <= line_code(issued); issued <= issued + 1;
      end else begin
        load <= 1'b0;
      end
    end else begin
      load <= 1'b0; since <= since + 1;
      if (!ready) issued <= 0;
    end
endmodule
