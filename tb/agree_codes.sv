// agree_codes: settled far end of column 1 from rinda_model at the agreement bench's codes
// Each code is sampled on gate 1 with out_a[0] closed and read once the column has settled
// (the model's column time constant is not a measured figure), then checked against
// far_of_code.

`timescale 1ns/1ps

module agree_codes;
  int codes [8] = '{0, 15, 16, 255, 512, 767, 1008, 1023};

  logic [9:0] dac = '0;
  logic [3:0] samp = '0, out_a = 4'b0001, out_b = '0;
  logic ref_en = 1'b1, buf_en = 1'b1, bias_en = 1'b1;
  real hold [1:4];
  real col [1:8];

  rinda_model model (.*);

  initial begin
    string path;
    int fd;
    real far;

    if (!$value$plusargs("result=%s", path)) $fatal(1, "agree_codes: no +result=PATH");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "agree_codes: cannot write %s", path);

    for (int k = 0; k < 8; k++) begin
      dac = codes[k][9:0];
      #500 samp[0] = 1'b1;
      #75 samp[0] = 1'b0;
      #4925;
      far = model.far_of_code(codes[k]);
      if ($abs(col[1] - far) > 1e-5)
        $fatal(1, "agree_codes: code %0d reads %.6f V, far_of_code %.6f V", codes[k], col[1], far);
      $fdisplay(fd, "%0d %.9e", codes[k], col[1]);
    end
    $fclose(fd);
    $finish;
  end
endmodule
