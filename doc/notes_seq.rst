Sequencer, its co-simulation and the level shifter: notes
==========================================================

Files: ``rtl/rinda_seq.sv`` (the sequencer), ``tb/tb_rinda_seq.sv`` with ``tb/run_tb.sh``
(self-checking Icarus bench), ``tb/rinda_seq_cosim.sv`` with ``tb/build_cosim.sh`` (the
d_cosim wrapper and its build), ``bench/seq_io.spice`` (the co-simulated sequencer with its
output cells, for benches), ``analog/rinda_ls.spice`` (level shifter) and
``bench/lsdelay.sp`` (its bench).

Decisions
---------

Edges. Every closing and every code change falls on a
falling edge, every opening on a rising edge. The wake machine, the enables, the hold
latch, the line counter and the "open" toggles are rising-edge registers; ``dac`` and the
"close" toggles are falling-edge registers. A switch output is the XOR of its close and
open toggles, which never change together, so it moves once, glitch-free, at its edge;
any order of openings and closings (a restart opens on edge 0 and closes again 0.5 T
later) needs no handshake. Synthesis (Yosys, both ``read_verilog -sv`` and ``read_slang``)
gives 22 falling-edge flops (dac and 12 close toggles, sky130_fd_sc_hd__dfrtn), about 116
rising-edge flops, no latch, about 5,800 um2 of cells before placement.

Between lines (a line ended, no new ``load``): each buffer k keeps column 2k through
out_b_k, samp_k and out_a_k stay open, ``dac`` keeps column 8's code, and bias, references
and buffers stay on, so the driver holds its columns. out_b_k opens at 2(k-1) T after the
next ``load`` (0.5 T before a_k), or when ``en`` falls.

``load`` is a strobe taken on every rising edge in READY: a ``load`` held high for several
clocks restarts the line on each of them. A restart opens every closed samp and out_a on
edge 0; out_b_k opens at 2(k-1) T as after any load, so out_a_k and out_b_k are never
closed together.

Wake: bias_en rises 2 to 3 T after ``en`` (the synchroniser), ref_en and buf_en 40 T later,
ready 40 T after that: 82 to 83 T (4.1 to 4.15 us). ``en`` falling: the first rising edge
that sees the synchronised ``en`` low opens every switch and drops ready; the next edge
drops bias_en, ref_en and buf_en together; the falling edge after that sets ``dac`` to 0.
``rst_n`` asserts asynchronously and releases through a two-flop synchroniser; every
register is cleared, so no output is unknown after reset.

Co-simulation (``bench/seq_io.spice``)
--------------------------------------

``.subckt rinda_seq_io clk rst_n en vddd_seq vss dac0 ... dac9 samp1 ... samp4 out_a1 ...
out_a4 out_b1 ... out_b4 ref_en buf_en bias_en ready``. Inputs are analog (0..vddd) with
the bench's own edges and source impedance; each of the 26 outputs (the 25
that the shifters take, plus ready) comes from its own sky130_fd_sc_hd__buf_2 on ``vddd_seq``; give that node its
own source so the cells stay out of the sleep current. Inside: adc bridges at 0.5 vddd, one
3-bit input vector and one 26-bit output vector into d_cosim (Icarus, ``simulation="ivlng"``,
output delay 0.3 ns), dac bridges with 100 ps edges, the buf_2 cells. The global
parameter ``vddd`` sets the bridges' levels.

Stimulus: the wrapper ``tb/rinda_seq_cosim.sv`` holds a bench-side pattern source (the RTL
holds none). It reads the case file ``tests/cases/slice_lines.txt`` when the run starts
(one sequencer line a text line, eight decimal codes, column 1 first, ``#`` comments; the
slice's post script reads the same file). Its line timer runs freely from reset, a
``load`` every 109 clocks whether or not the sequencer is READY (rinda_seq ignores a load
before READY); the loads taken while READY carry the file's lines in turn, then no more
come. The slice bench sets ``en`` so that READY comes one clock after a load (the worst
wake of the plan). ``tb/build_cosim.sh`` compiles the file's
absolute path into the .vvp (``LINES_FILE=...`` names another), so editing the file needs
no rebuild. A file that cannot be read, a line without eight codes or a code outside
0..1023 stops the Verilog side with an ``Error:`` line (tried with two bad files).
The pattern sits in the wrapper rather than crossing d_cosim because ngspice's Icarus shim
keeps each Verilog port in one 32-bit word (as read in its source; not tried), so an 80-bit
``code`` cannot be one vector, and a path in a ``.model`` line would meet the lowered-case
problem below.
Build with ``tb/build_cosim.sh`` into ``build/cosim/rinda_seq_cosim.vvp`` before any deck
that includes ``seq_io.spice``. The deck reaches it as ``$ROOT/build/cosim/...``: signoff
replaces ``$ROOT`` in included files and links the file into the run folder (ngspice lowers
the case of the path); a deck run by hand needs ``$ROOT`` replaced first.

Design failures
---------------

* Every clock edge counted twice in co-simulation (BIAS lasted 20 T, samp 25 ns). Cause:
  the adc bridges had two thresholds (0.3 and 0.7 vddd); between them a bridge gives an
  unknown state, and Icarus takes 0 -> x -> 1 as two rising edges. Fix: one threshold,
  in_low = in_high = 0.5 vddd.
* The bench's first version expected bias_en one clock after the first edge after ``en``;
  the RTL's two-flop synchroniser gives it two clocks after. Cause: the
  bench's arithmetic; fixed in the bench.
* Icarus 13 crashed (segmentation fault at start) on a local queue inside an automatic
  task, and returned true from ``$isunknown`` on known outputs inside a task. Fix: a
  module-level queue, and the reduction-XOR test for unknown bits. ``before`` is a
  SystemVerilog keyword and cannot name a variable.

What was run
------------

* ``tb/run_tb.sh``: 41 passed, 0 failed (reset without a clock edge and over clocks, wake
  times, a load in ARM ignored, four lines P, P-bar, P, D with every samp/out_a/out_b/dac
  edge at its table time, 300 clocks between lines, a restart at edge 20, shut-down order,
  a load asleep ignored, reset during a wake; out_a_k and out_b_k never closed together;
  dac never changes under a closed samp; the d_cosim wrapper's vector order, ready at 82 T,
  its first load, the case file read, and the dac steps of its lines). A copy of the RTL
  with out_a opening one clock late fails 6 checks. The bench also prints ``failures = N`` and ``x_outputs = N`` for a
  command bench of the seq row.
* Scratch transient (sequencer and its 26 buf_2 cells, tt, 28 us, 0.2 ns step, 89 s CPU):
  bias_en 125 ns after ``en``, ref_en 40 T and ready 40 T later (4.126 us after ``en``),
  a_1 at 0.5 T after the load edge, samp_1 closed 75 ns, out_a_1 closed 2.525 us, b_1 at
  51.5 T, out_b_4 open at 115 T (next line's 6 T), line 4's codes (15 1008 255 767 ...)
  correct on dac0 and dac9.
* ``seqio``, a scratch deck under signoff (sequencer, 26 buf_2, 25 rinda_ls as the next
  stage, 11 us, 33 s CPU) at tt, ss_cold and ff_hot: ``en`` to ready 4.125 us; samp_1
  closed 75.6 to 75.9 ns and out_a_1 2525.6 to 2525.9 ns at the shifters' outputs; out_a_1
  open to out_b_1 closed 24.1 to 24.4 ns.
* ``lsdelay`` under signoff (scratch configuration listing the bench), load 50 fF plus a
  g5v0d10v5 inverter (nMOS W 2 L 0.5, pMOS W 4 L 0.5) on each output:

  ==========================================  ============  ==========
  corner                                      delay (ns)    leak (nA)
  ==========================================  ============  ==========
  tt                                          1.00          0.066
  ss_cold                                     1.29          0.029
  ff_hot                                      0.89          6.03
  ss, -40 C, VDDD 1.62 V, VDDA 5.5 V          1.27          0.062
  ff, 105 C, VDDD 1.98 V, VDDA 4.5 V          0.96          3.76
  ==========================================  ============  ==========

  25 shifters asleep at ff_hot: about 0.15 uA.
* Scratch: VDDA ramped 0 to 5.5 V in 10 us with VDDD up (1.62 V), 50 fF loads: each output
  follows its input from the start; the largest excursion of an output that should be low
  is 0.74 V near 2 us into the ramp at ss, -40 C (0.25 V at ff, 105 C).

Not run: the OpenROAD flow, signoff's seq row (its bench is not listed yet), the slice,
the shifter under mismatch, the shifter with VDDD ramping after VDDA.
