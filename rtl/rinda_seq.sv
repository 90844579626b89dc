// rinda_seq: hold latch, line schedule, wake and sleep of the rinda slice
// Openings fall on rising edges and closings on falling edges. Each switch is the XOR of
// a falling-edge close toggle and a rising-edge open toggle, so it changes once, glitch-free.

`timescale 1ns/1ps

module rinda_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        load,
    input  logic [79:0] code,
    output logic [9:0]  dac,
    output logic [3:0]  samp,
    output logic [3:0]  out_a,
    output logic [3:0]  out_b,
    output logic        ref_en,
    output logic        buf_en,
    output logic        bias_en,
    output logic        ready
);

  localparam int unsigned WAKE_CLKS = 40;   // bias and arm phases, clocks
  localparam int unsigned LINE_CLKS = 109;

  // reset synchroniser
  logic rst_s1, rrst_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rrst_n, rst_s1} <= 2'b00;
    else        {rrst_n, rst_s1} <= {rst_s1, 1'b1};

  // en synchroniser
  logic en_s1, en_s;
  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) {en_s, en_s1} <= 2'b00;
    else         {en_s, en_s1} <= {en_s1, en};

  // wake state machine
  typedef enum logic [2:0] {OFF, BIAS, ARM, RDY, STOP} state_t;
  state_t     state;
  logic [5:0] wcnt;

  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) begin
      state <= OFF; wcnt <= '0;
      bias_en <= 1'b0; ref_en <= 1'b0; buf_en <= 1'b0; ready <= 1'b0;
    end else if (!en_s) begin
      wcnt <= '0;
      ready <= 1'b0;
      if (state == OFF || state == STOP) begin
        // second clock of a shut-down: enables fall
        state <= OFF; bias_en <= 1'b0; ref_en <= 1'b0; buf_en <= 1'b0;
      end else begin
        // first clock: switches open, enables stay
        state <= STOP;
      end
    end else begin
      case (state)
        OFF, STOP: begin
          state <= BIAS; wcnt <= '0; bias_en <= 1'b1; ref_en <= 1'b0; buf_en <= 1'b0;
        end
        BIAS: if (wcnt == 6'(WAKE_CLKS - 1)) begin
                state <= ARM; wcnt <= '0; ref_en <= 1'b1; buf_en <= 1'b1;
              end else wcnt <= wcnt + 6'd1;
        ARM:  if (wcnt == 6'(WAKE_CLKS - 1)) begin
                state <= RDY; wcnt <= '0; ready <= 1'b1;
              end else wcnt <= wcnt + 6'd1;
        default: ;
      endcase
    end

  // hold latch and line counter
  logic       start, stop;
  logic [79:0] hold;
  logic [6:0]  cnt;                         // last rising edge of the line
  logic        active;
  assign start = load && ready && en_s;
  assign stop  = !en_s && (state != OFF);

  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) begin
      hold <= '0; cnt <= '0; active <= 1'b0;
    end else if (stop) begin
      active <= 1'b0;
    end else if (start) begin
      hold <= code; cnt <= '0; active <= 1'b1;
    end else if (active) begin
      cnt <= cnt + 7'd1;
      if (cnt == 7'(LINE_CLKS - 2)) active <= 1'b0;
    end

  // switch states
  logic [3:0] samp_c, samp_o, a_c, a_o, b_c, b_o;
  assign samp  = samp_c ^ samp_o;
  assign out_a = a_c ^ a_o;
  assign out_b = b_c ^ b_o;

  // openings, rising edge nx of the line
  logic [6:0] nx;
  assign nx = cnt + 7'd1;
  logic [3:0] open_samp, open_a, open_b;
  always_comb begin
    open_samp = '0; open_a = '0; open_b = '0;
    if (stop) begin
      open_samp = 4'hf; open_a = 4'hf; open_b = 4'hf;
    end else if (start) begin
      open_samp = 4'hf; open_a = 4'hf;
      open_b[0] = 1'b1;
    end else if (active) begin
      for (int k = 1; k <= 4; k++) begin
        if (nx == 7'(2*k))      open_samp[k-1] = 1'b1;   // a_k + 1.5 T
        if (nx == 7'(51 + 2*k)) open_samp[k-1] = 1'b1;   // b_k + 1.5 T
        if (nx == 7'(49 + 2*k)) open_a[k-1]    = 1'b1;   // b_k - 0.5 T
        if (k > 1 && nx == 7'(2*(k-1))) open_b[k-1] = 1'b1; // a_k - 0.5 T
      end
    end
  end

  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) begin
      samp_o <= '0; a_o <= '0; b_o <= '0;
    end else begin
      samp_o <= samp_o ^ (open_samp & samp);
      a_o    <= a_o    ^ (open_a    & out_a);
      b_o    <= b_o    ^ (open_b    & out_b);
    end

  // closings and code, falling edge cnt + 0.5
  logic [3:0] close_samp, close_a, close_b;
  logic       set_code;
  logic [9:0] next_code;
  always_comb begin
    close_samp = '0; close_a = '0; close_b = '0; set_code = 1'b0; next_code = '0;
    if (active && state == RDY && en_s) begin
      for (int k = 1; k <= 4; k++) begin
        if (cnt == 7'(2*(k-1))) begin                      // slot a_k
          close_samp[k-1] = 1'b1; close_a[k-1] = 1'b1;
          set_code = 1'b1; next_code = hold[20*(k-1) +: 10];     // column 2k-1
        end
        if (cnt == 7'(51 + 2*(k-1))) begin                 // slot b_k
          close_samp[k-1] = 1'b1; close_b[k-1] = 1'b1;
          set_code = 1'b1; next_code = hold[20*(k-1) + 10 +: 10]; // column 2k
        end
      end
    end
  end

  always_ff @(negedge clk or negedge rrst_n)
    if (!rrst_n) begin
      dac <= '0; samp_c <= '0; a_c <= '0; b_c <= '0;
    end else begin
      samp_c <= samp_c ^ (close_samp & ~samp);
      a_c    <= a_c    ^ (close_a    & ~out_a);
      b_c    <= b_c    ^ (close_b    & ~out_b);
      if (set_code)          dac <= next_code;
      else if (state == OFF) dac <= '0;
    end

endmodule
