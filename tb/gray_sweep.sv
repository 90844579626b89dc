// gray_sweep: held node of every code from rinda_model, for measure/linearity.py
// Each code is also sampled on gate 1, so the file's figures are those of the model's
// sample path, not only of its function.

`timescale 1ns/1ps

module gray_sweep;
  logic [9:0] dac = '0;
  logic [3:0] samp = '0, out_a = '0, out_b = '0;
  logic ref_en = 1'b1, buf_en = 1'b1, bias_en = 1'b1;
  real hold [1:4];
  real col [1:8];

  rinda_model model (.*);

  initial begin
    string path;
    int fd;
    real held;

    if (!$value$plusargs("transfer=%s", path)) $fatal(1, "gray_sweep: no +transfer=PATH");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "gray_sweep: cannot write %s", path);

    // the model's held values are valid once bias and servo have started
    #1;
    #(model.ready_time_ns() - $realtime);

    for (int code = 0; code < 1024; code++) begin
      dac = code[9:0];
      samp[0] = 1'b1;
      #75 samp[0] = 1'b0;
      #25;
      held = model.held_of_code(code);
      if (hold[1] != held) $fatal(1, "gray_sweep: code %0d sampled %.9f V, held_of_code %.9f V", code, hold[1], held);
      $fdisplay(fd, "%0d %.9e", code, held);
    end
    $fclose(fd);
    $finish;
  end
endmodule
