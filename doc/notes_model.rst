Real-number model
=================

``rtl/rinda_model.sv`` models the slice from the DAC's bit lines to the far end of each
column with the slice's own ports (the sequencer's outputs in, ``hold`` and ``col`` out).
Every figure in it but the two start-up times and the panel's column comes from a
parameter file that ``bench/model_params.py`` writes from block runs at one corner and
mismatch sample. Without the plusarg ``+rinda_params=PATH`` the model is the ideal slice: 65 equal taps from 0.3 V to 4.2 V,
sub-string ratios k/16, no end offset, pedestal, kick, buffer error or mismatch, and
columns that take their buffer's value at once.

Equations
---------

For a code with U = code[9:4] and L = code[3:0], the sub-string's ends and the DAC output
are

.. math::

   V_L = t_U + e_L(U), \qquad V_H = t_{U+1} + e_H(U), \qquad
   V_{dac} = V_L + r_L \, (V_H - V_L)

where t_k are the 65 main taps and r_L the sub-string's ratios. The current source at the
VH end and the sink at the VL end each carry V_seg/R_b, but not exactly: the excess
I_src - I_sub flows through the VH selector stack to tap U+1, and I_sub - I_snk through the
VL stack to tap U. The end offsets e_H and e_L are those stack drops, together with the
shift of the taps themselves where the net current I_src - I_snk enters the string. They
are measured at every code U.

The held node after a sample of the code, on a gate whose previous sample left V_from, is

.. math::

   V_{hold} = V_{dac} + p(V_{dac}) + k(V_{from}, V_{dac})

with the pedestal p linear between five measured levels and flat beyond them. The kick k
is the held node's move while its buffer follows the step. It is measured for every
(previous, new) pair of the levels 0.3, 2.25 and 4.196 V. At each of these new levels it
is linear in the step V_dac - V_from between the measured steps and flat beyond them, and
it is linear in V_dac between the levels. A buffer's output is its settled transfer
B(V_hold), linear between 14 measured input levels, so the offset change where the input
pairs hand over is kept; beyond them the offset is held.

Each buffer has one output V_o, shared by its two columns, of which it drives one at a
time. While ``buf_en`` is high it approaches B(V_hold), updated every h = 5 ns by the
exact first-order step of the buffer's time constant tau_b, with the change of one step
limited by the slew rate at its level:

.. math::

   \Delta V_o = \mathrm{clamp}\left((B - V_o)(1 - e^{-h/\tau_b}),\ -S_{fall}(V_o)\,h,\ S_{rise}(V_o)\,h\right)

S_rise and S_fall are linear between their measured levels and flat beyond them.

A column is the panel's ladder of ``bench/panel.spice``: ten sections of R = 650 ohm in
series and C = 3.5 pF to ground at the section's far side, so that the last capacitor is
the far end (``col``). With node voltages x_1 to x_10 from the near end, a closed switch of
resistance R_s in series with the first section, and the buffer output u as input,

.. math::

   C\,\dot x_1 &= \frac{u - x_1}{R_s + R} - \frac{x_1 - x_2}{R} \\
   C\,\dot x_i &= \frac{x_{i-1} - x_i}{R} - \frac{x_i - x_{i+1}}{R}, \qquad i = 2 \ldots 9 \\
   C\,\dot x_{10} &= \frac{x_9 - x_{10}}{R}

or dx/dt = A x + B u. An open switch removes the first term and leaves B = 0, and the
column's charge keeps spreading along it. The model steps the ladder exactly for an input
held over the step:

.. math::

   x[n+1] = A_d\,x[n] + B_d\,u[n], \qquad A_d = e^{Ah}, \qquad B_d = A^{-1}(A_d - I)\,B

A_d and B_d are read from one exponential, exp([[A, B], [0, 0]] h) = [[A_d, B_d], [0, 1]],
which needs no inverse of A (singular while the switch is open). It is taken by scaling
and squaring of a 12-term Taylor series when the parameter file is read, once for the open
switch and once for each level of the switch table. The input u[n] is the buffer output's
mean over the step, (V_o[n] + V_o[n+1]) / 2, so that holding it adds no half-step delay.
R_s is linear in u between the measured levels and flat beyond them: the step is taken
with the matrices of the two levels around u and the two results are weighted. A column
whose nodes (and input, while closed) lie within 1 pV of each other is not stepped, so
that rounding never moves a settled column. Columns are stepped only while ``buf_en`` is
high, and a column is closed when its switch line is high.

When out_a opens, every node of its column moves by the opening step o(V) at the far
end's level, linear between the measured levels and flat beyond them, so the far end reads
the step at once and keeps it as the charge spreads. The opening of out_b has no step in
the model, since it has no block run.

Samples count only once the slice is awake: ``bias_en`` high for the bias start-up time
t_b, and then ``ref_en`` high for the servo start-up time t_s, counted from ref_en rising
or from the bias being ready, whichever is later. They are the worst corner of the
sign-off run recorded in the README, ``startup.t_start_us`` 1.38 us and
``servo.t_servo_us`` 1.25 us (both ff_hot), unless the parameter file gives its own
(``bias_start``, ``servo_start``). A sample that closes before then, or while ``buf_en`` is
low, is counted in ``early_samples`` and leaves its held node at 0 V.

=====================  ==========================================================
function               value
=====================  ==========================================================
``dac_of_code``        V_dac of a code
``held_after``         V_hold after a sample of a code on a buffer last at V_from
``held_of_code``       V_hold after a sample of a code on a buffer already there
``far_of_code``        B(V_hold) of ``held_of_code``: settled far end
``settle_bound``       largest \|column - ``far_of_code``\| at an opening after a
                       given closed time: the rest of a full-scale step of the
                       model's own buffer and ladder, the kick's spread over
                       previous levels (0 V included) and the largest opening
                       step
``column_mean``        mean of a column's nodes, which an open switch keeps
                       (``col`` in the ideal slice)
``ready_time_ns``      time from which samples count (1e30 while an enable is low)
=====================  ==========================================================

A hold node follows V_dac of the code on ``dac`` while its ``samp`` line is high, and takes
V_hold when ``samp`` falls. An ``out_a`` and ``out_b`` pair closed together is counted in
``overlaps`` and displayed. The file is read on the first use of any function, so a
testbench may call the functions from its own initial block.

Parameter file
--------------

One ``name index value`` (or ``name value``) a line, in volts and seconds. An unknown
name, a gap in a table, a value that is not a number, or a missing tap or ratio stops the
simulation with ``$fatal``. Taps and ratios need not rise, so that a DAC that is not
monotonic reaches the gray rows as a figure.

The buffer's part (buffer, slew, switch, kick and opening-step tables, ``buffer_tau`` and
``code_delay``) is all or nothing: a file with part of it stops the simulation. A file with none of it
serves the DAC path alone (the gray bench), and a column driven under it stops the
simulation, so that no run can fall back on a made-up time constant. Slew rates and
``buffer_tau`` must be positive, and switch resistances and ``code_delay`` must not be
negative.

================  =======  =================================================================
name              index    meaning
================  =======  =================================================================
``tap``           0..64    main-string tap, VREFL pin to the top of the string
``ratio``         0..16    (s_k - VL) / (VH - VL) of the sub-string's taps
``end_low``       U        e_L(U); the given codes must include 0 and 63
``end_high``      U        e_H(U)
``pedestal_in``   k        held-voltage level of pedestal point k, rising
``pedestal``      k        held node less the input at that level
``buffer_in``     k        buffer input of DC point k, rising
``buffer_out``    k        far end of column 1 at that input
``slew_rise_in``  k        buffer output level of rising slew point k, rising
``slew_rise``     k        S_rise at that level, V/s
``slew_fall_in``  k        buffer output level of falling slew point k, rising
``slew_fall``     k        S_fall at that level, V/s
``buffer_tau``             tau_b, s
``switch_in``     k        buffer output level of switch point k, rising (32 points at most)
``switch_r``      k        R_s of out_a at that level, ohm
``kick_from``     k        V_from of kick point k
``kick_to``       k        new level of kick point k
``kick``          k        held node less the input and its pedestal, 2.5 us after closing
``open_step_in``  k        column level of opening-step point k, rising
``open_step``     k        far-end step when out_a opens at that level
``code_delay``             t_c, s: a gate closed on the DAC sees a new code this long after
                           dac moves (0 gives dac itself)
``bias_start``             t_b, s (optional)
``servo_start``            t_s, s (optional)
================  =======  =================================================================

Block runs
----------

``python3 bench/model_params.py [--buffer] [--out FILE]`` runs as a command bench from the
project's root with the sign-off's SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, writes
its decks into SIGNOFF_DIR (each ``NAME.sp`` beside its ``NAME.log``) and fails on any
ngspice error, missing output or unparsed line. The bias is a rinda_bias from VDDA, and the
references come through 2 ohm.

========  ======================================================  ==================
deck      what it runs                                            gives
========  ======================================================  ==================
dac       rinda_dac, bit lines at VDDA levels through 1 kohm;     taps and ratios
          one operating point at each code U = 0..63 with         (U = 0), e_L, e_H
          L = U mod 16                                            at every U
pedestal  rinda_sh through its own rinda_ls and output cell,      pedestal at 0.3,
          fed through 2 kohm with three held gates on its input,  1.275, 2.25, 3.225
          one 160 ns slot a level with a 75 ns sample             and 4.196 V
buffer    the netlist's rinda_buf (extracted where drawn) with    settled far end at
          out_a closed into its column ladder, a transient        0.3 to 4.2 V in
          staircase of its input, 2 us a level (``--buffer``)     0.3 V steps
switch    the same buffer with out_a closed into its column and   R_s at 0.3 to
          a current source, 1.5 us a level: 100 uA drawn from     4.2 V in 0.3 V
          out_a for 0.6 us and returned for 0.6 us, then a        steps, tau_b
          10 mV step of the input (``--buffer``)
dynamics  the pedestal run's gate, rinda_ls and output cells,     S_rise and S_fall
          its held node on a rinda_buf whose out_a, through its   tables, kick,
          own rinda_ls, closes with samp for 50.5 T of each       opening step
          55 T slot into the column ladder; one level a slot
          (``--buffer``)
========  ======================================================  ==================

The taps are those of the operating point at U = 0, where the selectors' current enters
the string next to VREFL and moves no tap by more than about 10 uV. At the other codes the
same current moves the taps near its entry by up to 0.17 mV (tt, sample 1), and e_L and
e_H are taken against the U = 0 taps so that this shift is part of them. The run fails
unless dac_out equals s_L within 0.1 mV at every code. With L = U mod 16, each of the 64
taps on both sides of the 6-bit selector and each of the 16 lines of the 4-bit selector is
driven, four times for the latter.

The dynamics deck steps its input through 0.3, 0.3, 2.25, 2.25, 4.196, 4.196, 0.3, 4.196,
2.25 and 0.3 V, so every ordered pair of the three levels follows once after a first
slot. The input changes as samp closes, as the code does in the sequencer. In each slot:

- the kick is the held node less the input and the pedestal run's pedestal, 2.5 us after
  closing;
- the opening step is the far end 3.5 T after out_a opens less the far end 1 ns before;
- on the full-scale rise and fall, the buffer output's crossings of 0.6, 0.9 ... 3.9 V
  give the slew rate of each 0.3 V interval, placed at its middle (0.75 to 3.75 V).

In the switch deck R_s is the change of vo less out_a between the current drawn and
returned, each read 10 ns before its half ends, over 200 uA. The current flows in the
triode switch alone, since the loop holds vo, and the column carries no DC current. tau_b
is (t90 - t10) / ln 9 of vo after the 10 mV step, where the buffer is linear, averaged
over the 14 levels.

Checks of the model against the transistors, made once with decks run by hand on the
schematic:

- dac_of_code against an operating point of the DAC at 22 codes, ff_hot, seed 1 (segment ends, 255 to 257,
  511 to 513, 767, 768, 1008 and codes inside segments): within 67 uV.
- The pedestal between five levels against 17 levels from 0.3 to 4.196 V, seed 1: within
  0.13 mV at ff_hot and 0.095 mV at tt.

The end offsets were taken at seven codes U and linear between them until the agreement
review, within 0.096 mV of a sweep of all 64 codes (tt, seed 1). The sweep now is the
block run, which adds about 9 s of ngspice time to each run of the script.

Column figures from the block runs inside ``signoff sim build/scratch/ladder.toml agree
--corner C`` and ``signoff sim build/scratch/ladder.toml seq_blocks --corner C`` (which
wrote the same parameter file at each corner), where the configuration includes
signoff/rinda.toml, so rinda_buf is the extracted layout of build/gds/rinda_buf.gds; no
mismatch. Slew rates are given at 0.75, 2.25 and 3.75 V:

=======  ====================  ==================  =======  ==============  =================  ========================
corner   S_rise V/us           S_fall V/us         tau_b    R_s             kicks              opening step
                                                                                               0.3 / 2.25 / 4.196 V
=======  ====================  ==================  =======  ==============  =================  ========================
tt       10.25 / 9.94 / 5.64   6.22 / 6.28 / 6.12  11.7 ns  90 to 171 ohm   -0.36 to +0.16 mV  +0.47 / +0.01 / -0.42 mV
ss_cold  9.83 / 8.99 / 5.19    5.49 / 5.55 / 5.49  11.2 ns  79 to 172 ohm   -0.37 to +0.24 mV  +0.40 / -0.13 / -0.37 mV
ff_hot   10.64 / 11.00 / 6.03  6.66 / 6.76 / 6.49  12.2 ns  103 to 174 ohm  -0.87 to -0.08 mV  +0.57 / +0.23 / -0.41 mV
=======  ====================  ==================  =======  ==============  =================  ========================

The rise slows above about 3 V to about half its rate at mid-range, so the slew is a
table and not one figure. R_s is lowest at the
bottom of the range and peaks at 3.0 to 4.2 V, depending on the corner. The script takes
121 to 131 s of ngspice time with ``--buffer`` (DAC 37 to 49 s, pedestal 5 to 6 s, buffer
6 to 8 s, switch 11 to 13 s, dynamics 54 to 63 s), on a machine shared with other runs.

Gray bench
----------

``bench/gray.py`` is the command bench ``gray``. At each corner and sample it runs
``model_params.py`` (without the buffer) under that sample's mismatch, compiles the model
with ``tb/gray_sweep.sv`` in Icarus, and writes ``transfer.txt`` in its run folder: the
held node of every code, 1024 lines ``code volts``. The driver samples each code on gate 1
and fails unless the held node equals ``held_of_code``. ``measure/linearity.py`` then
prints, in LSB of the endpoint line (V(1023) - V(0)) / 1023:

================  ==========================================================
figure            meaning
================  ==========================================================
``inl_lsb``       largest \|INL\| against the endpoint line
``min_step_lsb``  smallest step between adjacent codes
``dnl_lsb``       largest \|DNL\|
``seg_sigma_pct`` standard deviation of the 64 main segments about their mean
================  ==========================================================

The segment sigma is a stretch row with the mean over the 30 seeds as its statistic. It
reports the string's mismatch against its 0.25% budget, while the binding figure that it
feeds is gray_inl. A single sample's figure scatters by about 8% (0.020 of 0.25 %) over
the seeds, so it is averaged rather than held sample by sample.

Results over 30 fixed-seed samples, ``signoff sim CONFIG gray --corner C --samples 30``
(model from block runs of the schematic), where CONFIG includes signoff/rinda.toml and
the gray rows:

=======  ========  ============  ========  ===============  ===================
corner   inl_lsb   min_step_lsb  dnl_lsb   seg_sigma_pct    ngspice a sample
=======  ========  ============  ========  ===============  ===================
tt       0.628     0.854         0.146     0.252 (mean)     10.0 s (8.2-14.2)
ss_cold  0.662     0.827         0.173     0.254 (mean)     11.2 s (9.2-17.7)
ff_hot   0.697     0.837         0.163     0.249 (mean)     9.4 s (8.0-13.4)
=======  ========  ============  ========  ===============  ===================

These figures were made when the end offsets came from seven codes U and the sweep sampled
from time 0. The sweep now waits until the model is awake (``ready_time_ns``), and a
three-sample check at tt (``--samples 3``, samples 1 to 3) gave inl_lsb 0.286 to 0.447,
min_step_lsb 0.911 to 0.978, dnl_lsb 0.049 to 0.089 and about 23 s of ngspice time a
sample, 13 s more than before because of the 64 operating points. The 30-sample runs were
not repeated.

The first three columns are the worst sample (sample 12 for INL and sample 20 for the
steps at every corner); ngspice time is elapsed time on one thread, mean and range, on a
shared machine. The same seed gives the same figures on a second run, and two seeds give
different taps. A ``--buffer`` run at ss_cold without mismatch took 21.1 s of ngspice time
(DAC 8.1 s, pedestal 5.9 s, buffer 7.2 s).

The planted fault ``tests/faults/dac_substring_taps_swapped.patch`` transposes the
sub-string's taps s6 and s7. Under it the model's ratios fall from L = 6 to L = 7, and at
tt with three samples min_step_lsb is -1.02 to -0.99 LSB (gray_monotonic fails), inl_lsb
1.25 to 1.42 and dnl_lsb 1.99 to 2.02.

A fault reruns its row at every corner, one run at a time, so a fault aimed at the
30-sample gray rows cost 90 block runs (2218 s of the closing CI run of 68e77b2). The
fault is aimed at a short bench instead. ``gray_short`` runs the same script with
``--short``: no mismatch, and the DAC's operating points at codes U = 0, 15, 16, 32, 47, 48
and 63 only, the end offsets linear between them, which is how the model was built before
the 64-code sweep (within 0.096 mV of it). Its row gray_monotonic_nominal holds the
smallest step at 0 LSB or more at every corner. ``signoff sim signoff/rinda.toml gray_short
--corner tt`` took 11 s (min_step_lsb 0.948 LSB, inl_lsb 0.152 LSB), and the same command in
a copy with the fault's patch applied read min_step_lsb -1.004 LSB.

Agreement bench
---------------

``bench/agree.py`` is the command bench ``agree`` (rows model_agreement and
model_agreement_early, 3 mV each). It runs a transistor chain and the model through the
same 20 slots and compares column 1's far end.

The chain (``bench/agree_chain.sp``) holds one rinda_dac, four rinda_sh (three open, as the
DAC's load), one rinda_buf with both its column ladders, the bias and the 16 shifters, each
control line from its own sky130_fd_sc_hd__buf_2. Every slot is the sequencer's a_1: the
code changes as samp and out_a close, samp opens 1.5 T later and out_a 50.5 T after
closing, and the next slot starts 55 T after the last. The far end is read 3.5 T after out_a
opens, on the floating column, so the opening step is in every point. Two points are read
1.0 us after closing, before the column has settled, against the model's dynamic value.

The codes of the slots are 0, 957, 1023, 87, 849, 201, 706, 299, 596, 408, 1023, 957, 849,
706, 596, 0, 87, 201, 299, 408. The eight codes off the model's calibration levels (87
201 299 408 596 706 849 957) are each reached once from below and once from above, the
first half with large steps and the second half with steps of about 100 codes. The falls
include 1023 to 87 and 596 to 0, and the rises include 0 to 957. The early reads are on 0 to 957
and 1023 to 87.

The model side runs ``model_params.py --buffer`` at the corner, then ``tb/agree_codes.sv``
with the same slots from a points file that agree.py writes, and reads ``col[1]`` at the same
times. agree.py prints each point's chain, model and difference as text, and two figures:

================  ===========================================================
figure            meaning
================  ===========================================================
``err_mv``        largest \|model - chain\| of the 20 settled points, read
                  3.5 T after out_a opens (row model_agreement)
``err_early_mv``  largest \|model - chain\| of the two early points, read
                  1.0 us after closing (row model_agreement_early)
================  ===========================================================

measure/agreement.py fails on a non-finite value in either file or list, on a repeated,
missing or extra point, on a point whose code is not the bench's, and on a kind of point
with other than its 20 or 2 points.

Results of the model with the buffer, switch and ladder above, ``signoff sim`` of the
agree bench at each corner from a scratch configuration that includes the project's (the
extracted rinda_buf):

=======  ========  ============  ================================================
corner   err_mv    err_early_mv  early points at 1.0 us
=======  ========  ============  ================================================
tt       1.308     1.282         0 -> 957: +0.60 mV; 1023 -> 87: +1.28 mV
ss_cold  0.958     0.952         0 -> 957: +0.35 mV; 1023 -> 87: -0.95 mV
ff_hot   1.895     1.499         0 -> 957: +1.12 mV; 1023 -> 87: +1.50 mV
=======  ========  ============  ================================================

These are runs of the present netlists with the model's code delay (6.5 / 7.9 / 5.4 ns at
tt / ss_cold / ff_hot). Without it, in the closing CI run of 4a4f78d, the early points
read +0.81 / +0.58 mV (tt), +0.59 / -2.21 mV (ss_cold) and +1.29 / +0.96 mV (ff_hot), and
before rinda_dac's code delay err_mv was 1.059 / 0.811 / 1.500 mV and err_early_mv
1.381 / 0.409 / 1.460 mV. Before the ladder, with one fitted slew and time constant for the column,
the same bench gave the early points 1.612 (tt), 2.801 (ss_cold, schematic rinda_buf) and
3.352 mV (ss_cold, extracted rinda_buf), and the settled points 1.1 to 2.1 mV. At ff_hot
the settled errors follow the level (+1.1 to +1.5 mV at 3.5 to 4.2 V, -0.4 to -0.9 mV
below 1.9 V), which is the buffer and opening-step tables, not the column.

With the buffer before its clamp and sink change, err_mv was 2.496 (tt), 2.600 (ss_cold)
and 5.415 mV (ff_hot, missed). The ff_hot miss was 706 -> 596, where the chain's held node
sat +4.6 mV from the DAC after a fall of 0.42 V (failure 8 below).

Sequencer bench
---------------

The logic bench (``bench/seq.sh``, ``tb/tb_rinda_slice.sv``) runs the model without a
parameter file, the ideal slice, whose columns take their buffer's value at once. Its
tolerance on a settled column is ``settle_bound`` of 48 T plus 1 uV: 1 uV with the ideal
slice. With ``RINDA_PARAMS=FILE bash bench/seq.sh`` the model runs with a parameter file
of ``model_params.py --buffer`` and the tolerance follows that file's buffer, switch,
kick and opening-step tables. An open column must keep its charge: the bench watches
``column_mean`` of every column whose switch is open at two samples in a row and fails a
column whose mean moves by more than 1 nV. Its far end may still move as the charge
spreads, as it does after a line cut short by a reset or by en falling. ``bash bench/seq.sh --block-runs`` makes that file from the corner's
block runs first. It is the command bench ``seq_blocks`` (row logic_with_block_runs, no
failed check at any corner), so the sequencer's slots are also judged against the
columns' measured dynamics. The bench also checks that ``early_samples`` is 0.

=====================================================  ==========  ========  ===========
run                                                    tolerance   checks    failures
=====================================================  ==========  ========  ===========
``signoff sim CONFIG seq`` (ideal slice)               0.001 mV    137       0
``signoff sim CONFIG seq_blocks --corner tt``          0.795 mV    137       0
the same at ss_cold                                    0.760 mV    137       0
the same at ff_hot                                     0.999 mV    137       0
copy patched with sample_in_arm_phase (ideal slice)    0.001 mV    145       13
=====================================================  ==========  ========  ===========

The planted fault ``tests/faults/sample_in_arm_phase.patch`` lets rinda_seq take a load in
the arm phase and close its switches there. The bench's load 10 clocks into ARM then
samples 375 to 675 ns before the model is awake. Among the 13 failed checks are the
early-sample count (4 samples), the columns of that line (0 V) and the schedule checks.
It was run by hand on a copy, not through ``signoff run --only faults``, and not again
since the column became a ladder. The ideal run is ``bash bench/seq.sh``, and the
seq_blocks runs are ``signoff sim build/scratch/ladder.toml seq_blocks --corner C``.

Failures met
------------

1. **Operating points of the DAC take 350 to 500 Newton iterations.** Every operating
   point converges only through gmin stepping, even from the previous point of a DC
   sweep, so a sweep of all 64 codes U took 44 s. A shunt to ground on every node
   (``rshunt``) did not help and moved the end offsets by up to 0.2 mV. Fix: KLU with
   ``noopiter``, about 0.3 s a point, which now runs all 64 codes. The 90 gray samples
   still spent 71 CPU-minutes of a CI run in these points, so the code-0 point is now
   solved first in a deck of its own (``dac_start``), and every node of it is a
   ``.nodeset`` of the 64-code deck. Each point then converges directly in about 30
   iterations, to the same solution (every tap, sub-string node and dac_out within 1e-10
   V of the gmin-stepped points at tt), and the DAC run fell from 46 s to 28 to 33 s at tt
   (``signoff sim signoff/rinda.toml gray --corner tt --samples 0``, figures unchanged).
2. **The taps move with the code.** The net current of the source and sink enters the
   string at the selected taps and moved mid-string taps by up to 0.17 mV between codes.
   Fix: the taps are taken at U = 0, where that current enters next to VREFL, and the end
   offsets are measured against them.
3. **The pedestal depends on the time step.** With a fixed 0.2 ns step the pedestal at
   4.196 V read 1.20 mV, with 0.5 ns -0.80 mV, and with 0.02 ns or 0.5 ns at reltol 1e-5
   0.83 mV (ff_hot, seed 1). The fixed step misses the charge of the gate edges. Fix: a
   2 ns step with reltol 1e-4, which lets the step control follow the edges, within
   0.05 mV of the fine runs at every level and about 5 s for five levels.
4. **The buffer's DC sweep falls back at every point.** Dynamic gmin stepping fails and
   true gmin stepping completes each point, about 0.5 s a point; a larger iteration limit
   made it slower. At ss_cold 25 of the 40 points fell back further to a transient
   operating point, the offsets scattered by +/-1 mV from point to point, and the
   agreement bench stopped there. Fix: a transient staircase of 14 levels, 2 us each,
   read at each level's end (smooth offsets of -0.01 to -0.03 mV at ss_cold, 7 s).
5. **Checks that would have hidden a fault.** The first parameter script and model
   stopped on taps or ratios that did not rise, so a transposed tap gave a failed run
   rather than a failing figure. Fix: both accept them and the gray rows judge them.
6. **Icarus limits.** ``table`` is a keyword, a function cannot take an unpacked array,
   and a ``case`` on a string compares garbage at run time. Fix: other names, one
   interpolation loop for each table, and an ``if`` chain for the parameter names.
7. **The kick was never applied.** The first agreement runs gave the same model value for
   a code from either direction. The block that stored the previous level at the rising
   edge of samp ran after the block that set the held node to the new code at the same
   edge, so the previous level was the new one. Fix: the previous level is the held value
   stored when the gate's last sample ended.
8. **The held node jumps after a small fall.** A kick table on three levels, with steps of
   1.95 and 3.9 V, misses the agreement chain's 706 -> 596 (a fall of 0.42 V) by 5.42 mV at
   ff_hot. A probe of the dynamics deck at tt (input 2.25 V, falls and rises of 0.2, 0.4,
   1.0 and 1.95 V) showed the held node +12.0 and +12.4 mV from its input after the falls
   of 0.4 V (2.65 to 2.25 V and 2.25 to 1.85 V), against -0.82 to +0.04 mV after the other
   falls and -1.1 to +1.1 mV after rises. The jump comes when the gate's second step opens
   (gfn falls about 20 ns after samp). A probe that saved the buffer's nodes (2.25 to
   1.85 V, tt) shows why: vo was then still 36 mV under the new input and the source of the
   pMOS input follower (fpp) 150 mV under its settled value, and the held node, floating on
   the followers' gate capacitance, rose by 18 mV as they recovered. After a 0.2 V fall the
   buffer had settled by then (vo within 1 mV). ff_hot gave +23.2 mV after 2.65 to 2.25 V. Attempt 2 added the 0.4 V steps to the table (new levels 0.3, 2.25 and 4.196 V
   reached from 0.4 V away): the model then read 14.7 mV off at ff_hot, since the jump is
   narrow in step and level and the chain's real DAC edge gives it a different size than
   the 2 kohm source. Attempt 2 was reverted. The jump is the buffer's and gate's, not the
   model's to follow, so the fix belongs to rinda_buf and rinda_sh (held-node error after
   steps of every size, not only full-scale). Attempt 3 was the same model on the buffer
   with separate clamp lines and two sink units on each follower. In the probe at ff_hot
   the 0.4 V falls then left the held node +1.51 and +0.80 mV from its input, 2.4 and
   1.7 mV above a sample without a step (-0.87 mV), and the agreement met at every corner
   (table above). That bump is still larger than the full-scale kicks, so a held-node check
   after steps of a few tenths of a volt is worth keeping beside the full-scale one.
9. **The gray sweep sampled asleep.** With the enables modelled, the sweep's first samples
   came before the model's start-up times and read 0 V. Fix: the sweep waits until
   ``ready_time_ns``.
10. **Tolerance at the edge of its bound.** With the tt parameter file the logic bench's
    first column at code 1023, sampled from the power-up hold of 0 V, missed a bound that
    took previous levels from code 0 up (kick extrapolated to a 4.2 V step). Fix: kicks
    are flat beyond the measured steps, and the bound includes a previous level of 0 V.
11. **A slewing column read as settled.** The first fit took the far end at 2.5 us as the
    final value whatever it was, so a column that was still slewing there gave a fit and
    no error (found by a test with 0.3 V/us). Fix: the far end at 2.5 us must have moved by
    under 0.5 mV in the last 100 ns and lie within 20 mV of the held node, or the run
    fails.

12. **The buffer's time constant could not be fitted on the far end.** The first cut
    fitted tau_b so that the model's far end, with the run's slew table and switch
    resistance, left 10 mV of its final value at the same time as the run's, as the
    column's tau had been fitted before. At tt the run's far end arrived ahead of the
    model's even at tau_b = 0.1 ns, because the run's vo undershoots by 95 mV at the end
    of the full-scale fall (and overshoots by 8 mV after the rise), which a first-order
    buffer cannot. Fix: tau_b from a 10 mV step, where the buffer is linear. A check by
    hand in Python on the tt dynamics run showed the cause apart from the ladder: the
    ladder with the switch table, driven by the run's own vo, followed the run's far end
    within 0.3 mV over the 0.3 to 2.25 V rise and both full-scale steps. With the
    small-step tau_b the model's far end leads the run's by 100 to 145 mV while slewing,
    because the run's vo starts slewing about 13 ns after closing, and is within 1.1 mV
    of it from 0.9 us after closing on every step of that run.
13. **An open column moved in the sequencer bench.** With the ladder, the first
    seq_blocks run at tt failed the check that a column whose switch is open does not
    move, 8 times: settled columns moved by under 1 uV as their last charge spread, and
    columns cut off mid-line by a reset or by en falling moved by up to 0.2 V. Both are
    the column's physics. Fix: the bench watches the charge (``column_mean``), which an
    open switch keeps to within rounding, and not the far end.

14. **Early agreement lost to the DAC's code delay.** Once rinda_dac held each code line
    back (DAC notes, Sample gate against the next code), the chain's column started later
    than the model's, which took the code at once: model_agreement_early at ss_cold rose
    from 0.409 to 2.207 mV on the fall 1023 -> 87 (closing CI run of 4a4f78d), met but
    with most of its 3 mV gone. Fix: the parameter ``code_delay``, measured on the block,
    and gates that follow the code that much later.

The readers of the block runs are tested in ``measure/tests/test_model_params.py`` on
synthetic runs: buffer outputs of known rise and fall slew (recovered within 1% at every
level, rise and fall apart), switch drops of known resistance rising or falling with the
level and small steps of known tau (within 2%), known kicks and opening steps, a column
too slow to settle, missing and garbled files, a switch that carries no current, a
buffer that does not follow, and operating points with a wrong tap or a wrong sub-string
line at U = 0, 37 and 62.

``measure/tests/test_model_ladder.py`` holds the model's ladder, compiled in Icarus,
against ngspice's panel column of ``bench/panel.spice`` driven through 300 ohm by the
same PWL buffer output (8 V/us up, 5 V/us down, no time constant): a full-scale rise,
two falls and a column opened 48 ns into a rise, read every 50 ns from 0.1 to 5 us. The
largest difference is 0.37 mV against the test's 0.5 mV. The same test run against
ngspice columns with R doubled, C doubled or the first section turned round (its
capacitor at the near end) finds 808, 864 and 17.6 mV, so such an error in the model
fails it. It also holds that a garbled or missing switch table, a missing ``buffer_tau``
or a missing or negative ``code_delay`` stops the model, and that with ``code_delay`` at
20 ns the column is the undelayed one 20 ns later (within 1 uV) while 40 ns is not.

``bench/model_params.py --buffer`` measures t_c on one code line through its level
shifter and rinda_dac's delay stage, each stage loaded with 50 fF for its predecoder
gates: the mean of the four edges (both lines, rise and fall) from the shifter's input at
half VDDD to the stage's output at half VDDA. Its reader is tested on synthetic edges of
known delay, one line late by 4 ns either way, a file without a line, swapped lines and a
value that is not a number.
