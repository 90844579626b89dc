// rinda_seq: the RINDA slice's sequencer (RINDA architecture, Blocks and ports: rinda_seq;
// Line schedule; Wake). Synthesisable SystemVerilog for sky130_fd_sc_hd.
//
// Clock T = 50 ns. A line is 109 clocks. `load`, sampled on a rising edge (edge 0 of the
// line), latches code[79:0] into the hold latch; code[10c+9:10c] is column c+1.
//   slot a_k (k = 1..4) starts on the falling edge (0.5 + 2(k-1)) T: dac <= column 2k-1,
//     samp_k and out_a_k close;
//   slot b_k starts on the falling edge (51.5 + 2(k-1)) T: dac <= column 2k, samp_k and
//     out_b_k close;
//   samp_k opens on the rising edge 1.5 T after its slot starts (2k T, 51 + 2k T);
//   out_a_k opens on the rising edge (49 + 2k) T, 0.5 T before b_k (closed 50.5 T);
//   out_b_k opens on the rising edge 2(k-1) T of the NEXT line, 0.5 T before its a_k.
// Between lines (the line has ended and no new `load` came): each buffer k keeps driving
// column 2k through out_b_k, samp_k stays open (the hold node keeps column 2k's code),
// out_a_k stays open (column 2k-1 holds its charge as it does during every b phase), dac
// keeps column 8's code, and bias, references and buffers stay on. So the driver holds
// its columns until the next `load` or until `en` falls.
// A `load` during a line restarts the schedule at edge 0: on that edge every samp and out_a
// that is closed opens, and out_b_k opens at 2(k-1) T as after any load.
//
// Wake: en (asynchronous) -> two-flop synchroniser (2 T) -> BIAS (bias_en, 40 T) -> ARM
// (bias_en, ref_en, buf_en, 40 T) -> READY (ready high). en rising just before an edge
// gives bias_en at 2 T, ref_en and buf_en at 42 T, ready at 82 T (4.1 us). A `load` before
// READY is ignored. en falling (seen after the synchroniser): on the next rising edge every
// samp, out_a and out_b opens and ready falls (STOP); one clock later bias_en, ref_en and
// buf_en fall together (OFF), and on the falling edge after that dac goes to 0.
// rst_n asserts asynchronously and releases synchronously (two-flop reset synchroniser);
// every register, on either edge, is cleared by the synchronised reset.
//
// Edges. Registers on the RISING edge: the reset and en synchronisers, the wake state
// machine and its counter, the enables (bias_en, ref_en, buf_en, ready), the hold latch,
// the line counter, and the "open" toggles of every switch (all openings fall on rising
// edges). Registers on the FALLING edge: dac and the "close" toggles of every switch (all
// closings and code changes fall on falling edges). Each switch output is the XOR of its
// close toggle (falling edge) and its open toggle (rising edge): the two never change at
// the same time, so the output changes once, without a glitch, at the edge of its event.
// Every falling-edge register reads only rising-edge registers and the switch states, all
// settled half a period (25 ns) before.
// Outputs change only a clock-to-Q (plus one XOR for a switch) after their edge.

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

  localparam int unsigned WAKE_CLKS = 40;   // length of BIAS and of ARM, in clocks
  localparam int unsigned LINE_CLKS = 109;  // clocks in a line

  // ---- reset synchroniser (rising edge): asserts at once, releases on a rising edge
  logic rst_s1, rrst_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rrst_n, rst_s1} <= 2'b00;
    else        {rrst_n, rst_s1} <= {rst_s1, 1'b1};

  // ---- en synchroniser (rising edge)
  logic en_s1, en_s;
  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) {en_s, en_s1} <= 2'b00;
    else         {en_s, en_s1} <= {en_s1, en};

  // ---- wake state machine (rising edge)
  typedef enum logic [2:0] {OFF, BIAS, ARM, RDY, STOP} state_t;
  state_t     state;
  logic [5:0] wcnt;                         // clocks spent in BIAS or ARM

  always_ff @(posedge clk or negedge rrst_n)
    if (!rrst_n) begin
      state <= OFF; wcnt <= '0;
      bias_en <= 1'b0; ref_en <= 1'b0; buf_en <= 1'b0; ready <= 1'b0;
    end else if (!en_s) begin
      wcnt <= '0;
      ready <= 1'b0;
      if (state == OFF || state == STOP) begin
        // second clock of a shut-down (or already off): the enables fall
        state <= OFF; bias_en <= 1'b0; ref_en <= 1'b0; buf_en <= 1'b0;
      end else begin
        // first clock: the switches open (below); the enables stay one clock more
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
        default: ;                          // RDY: stays while en_s is high
      endcase
    end

  // ---- hold latch and line counter (rising edge)
  // start: a load is taken this rising edge (edge 0 of a line); it is ignored before READY.
  // stop:  en has fallen: every switch opens on this edge.
  logic       start, stop;
  logic [79:0] hold;
  logic [6:0]  cnt;                         // the rising edge last passed, counted from edge 0
  logic        active;                      // a line is running (cnt < LINE_CLKS - 1)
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
      if (cnt == 7'(LINE_CLKS - 2)) active <= 1'b0;   // the line's last clock
    end

  // ---- switches: state = close toggle (falling edge) XOR open toggle (rising edge)
  logic [3:0] samp_c, samp_o, a_c, a_o, b_c, b_o;
  assign samp  = samp_c ^ samp_o;
  assign out_a = a_c ^ a_o;
  assign out_b = b_c ^ b_o;

  // Rising edge: openings. nx is the count this edge gives (edge nx of the line).
  logic [6:0] nx;
  assign nx = cnt + 7'd1;
  logic [3:0] open_samp, open_a, open_b;
  always_comb begin
    open_samp = '0; open_a = '0; open_b = '0;
    if (stop) begin
      open_samp = 4'hf; open_a = 4'hf; open_b = 4'hf;
    end else if (start) begin
      open_samp = 4'hf; open_a = 4'hf;       // only a restart finds these closed
      open_b[0] = 1'b1;                      // out_b_1 opens at edge 0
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
      samp_o <= samp_o ^ (open_samp & samp);  // toggle only what is closed
      a_o    <= a_o    ^ (open_a    & out_a);
      b_o    <= b_o    ^ (open_b    & out_b);
    end

  // Falling edge: closings and the code. cnt holds the last rising edge n, so this is the
  // falling edge (n + 0.5) T.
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
      samp_c <= samp_c ^ (close_samp & ~samp);  // toggle only what is open
      a_c    <= a_c    ^ (close_a    & ~out_a);
      b_c    <= b_c    ^ (close_b    & ~out_b);
      if (set_code)          dac <= next_code;
      else if (state == OFF) dac <= '0;         // asleep: the code lines rest at 0
    end

endmodule
