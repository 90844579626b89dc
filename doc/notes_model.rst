Real-number model
=================

``rtl/rinda_model.sv`` models the slice from the DAC's bit lines to the far end of each
column with the slice's own ports (the sequencer's outputs in, ``hold`` and ``col`` out).
Every figure in it but the two start-up times comes from a parameter file that
``bench/model_params.py`` writes from block runs at one corner and mismatch sample. Without the plusarg
``+rinda_params=PATH`` the model is the ideal slice: 65 equal taps from 0.3 V to 4.2 V,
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

A column approaches B(V_hold) while its switch is closed and ``buf_en`` is high, updated
every 5 ns by the first-order step with the time constant of the step's direction, and the
change of one update is limited to the slew rate times 5 ns:

.. math::

   \Delta V = \mathrm{clamp}\left((B - V)(1 - e^{-5\,\mathrm{ns}/\tau}),\ -S_{fall}\,5\,\mathrm{ns},\ S_{rise}\,5\,\mathrm{ns}\right)

When out_a opens, its column steps by the opening step o(V), linear between the measured
levels and flat beyond them, and then keeps its value. The opening of out_b has no step in
the model, since it has no block run. A column whose switch is open keeps its value.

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
                       given closed time: the rest of a full-scale step, the
                       kick's spread over previous levels (0 V included) and the
                       largest opening step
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

The buffer's part (buffer table, the four column figures, kick and opening-step tables)
is all or nothing: a file with part of it stops the simulation. A file with none of it
serves the DAC path alone (the gray bench), and a column driven under it stops the
simulation, so that no run can fall back on a made-up time constant.

==============  =======  ===========================================================
name            index    meaning
==============  =======  ===========================================================
``tap``         0..64    main-string tap, VREFL pin to the top of the string
``ratio``       0..16    (s_k - VL) / (VH - VL) of the sub-string's taps
``end_low``     U        e_L(U); the given codes must include 0 and 63
``end_high``    U        e_H(U)
``pedestal_in`` k        held-voltage level of pedestal point k, rising
``pedestal``    k        held node less the input at that level
``buffer_in``   k        buffer input of DC point k, rising
``buffer_out``  k        far end of column 1 at that input
``column_slew_rise``     S_rise, V/s
``column_slew_fall``     S_fall, V/s
``column_tau_rise``      tau of a rising column, s
``column_tau_fall``      tau of a falling column, s
``kick_from``   k        V_from of kick point k
``kick_to``     k        new level of kick point k
``kick``        k        held node less the input and its pedestal, 2.5 us after closing
``open_step_in`` k       column level of opening-step point k, rising
``open_step``   k        far-end step when out_a opens at that level
``bias_start``           t_b, s (optional)
``servo_start``          t_s, s (optional)
==============  =======  ===========================================================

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
dynamics  the pedestal run's gate, rinda_ls and output cells,     S and tau of each
          its held node on a rinda_buf whose out_a, through its   direction, kick,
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
- on the full-scale rise and fall, tau comes from the time between the far end's last
  exits of 30 mV and 3 mV about its value at 2.5 us (tau = dt / ln 10), and S is the slew
  rate with which the clamped first-order column reaches 30 mV at the same time as the
  run. The model then meets the run at 30 mV and follows its tail.

Checks of the model against the transistors, made once with decks run by hand on the
schematic:

- dac_of_code against an operating point of the DAC at 22 codes, ff_hot, seed 1 (segment ends, 255 to 257,
  511 to 513, 767, 768, 1008 and codes inside segments): within 67 uV.
- The pedestal between five levels against 17 levels from 0.3 to 4.196 V, seed 1: within
  0.13 mV at ff_hot and 0.095 mV at tt.

The end offsets were taken at seven codes U and linear between them until the agreement
review, within 0.096 mV of a sweep of all 64 codes (tt, seed 1). The sweep now is the
block run, which adds about 9 s of ngspice time to each run of the script.

Column figures from the block runs inside ``signoff sim CONFIG agree --corner C`` (the
schematic rinda_buf with separate clamp lines, two sink units on each follower and ordered
switch drivers; no mismatch):

=======  ===========  ===========  ==========  ==========  ==================  ======================
corner   S_rise V/us  S_fall V/us  tau_rise    tau_fall    kicks               opening step
                                                                               0.3 / 2.25 / 4.196 V
=======  ===========  ===========  ==========  ==========  ==================  ======================
tt       6.44         5.02         98.7 ns     98.8 ns     -0.16 to +0.21 mV   +0.31 / -0.01 / -0.14 mV
ss_cold  6.20         4.57         98.4 ns     100.3 ns    -0.13 to +0.09 mV   +0.25 / -0.12 / -0.14 mV
ff_hot   6.60         5.28         98.7 ns     98.3 ns     -0.42 to +0.03 mV   +0.38 / +0.20 / -0.10 mV
=======  ===========  ===========  ==========  ==========  ==================  ======================

With the buffer before that change the slew rates and taus were within 3% of these, the
kick of the full-scale rise was -1.41, -0.86 and -2.48 mV at tt, ss_cold and ff_hot, and
the opening step was -0.30 to -0.38 mV at both ends. The script takes 55 to 70 s of
ngspice time with ``--buffer`` at tt and ss_cold (DAC 22 to 33 s, pedestal 3 to 4 s, buffer
2 s, dynamics 28 to 32 s), on a machine shared with other runs.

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

Agreement bench
---------------

``bench/agree.py`` is the command bench ``agree`` (row model_agreement, 3 mV). It runs a
transistor chain and the model through the same 20 slots and compares column 1's far end.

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
times. agree.py prints each point's chain, model and difference as text, and the figures
``err_settled_mv`` (points 3.5 T after opening), ``err_early_mv`` (the two early points)
and ``err_mv`` (all 22). measure/agreement.py fails on a non-finite value in either file or
list, on a repeated, missing or extra point, and on a point whose code is not the bench's.

Results, schematic rinda_buf as above, ``signoff sim CONFIG agree --corner C`` (CONFIG a
scratch configuration with the agree bench and the locked rows):

=======  ===============  ============  ========  ===============================  ============
corner   err_settled_mv   err_early_mv  err_mv    worst point                      chain
=======  ===============  ============  ========  ===============================  ============
tt       1.604            1.612         1.612     1023 -> 87 at 1.0 us: -1.61 mV   148 s
ss_cold  1.104            2.801         2.801     1023 -> 87 at 1.0 us: -2.80 mV   149 s
ff_hot   2.078            1.638         2.078     408 -> 1023: +2.08 mV            361 s
=======  ===============  ============  ========  ===============================  ============

The chain's ngspice time is one thread on a machine shared with other runs. The ff_hot
chain took as many time points and iterations (28,197 and 89,730) as a run half an hour
earlier that took 150 s, so its 361 s is the machine's load. With its block runs a corner
takes about 3.3 CPU minutes on a quiet machine, of which the chain is about 2.5. The chain
runs with KLU: the tt chain without it took 166 s against 106 s, and no point moved by more
than 0.004 mV. The early fall is the closest point: the model's column falls slightly ahead
of the chain's at 1.0 us, 20 mV above 87.

With the buffer before its clamp and sink change, err_mv was 2.496 (tt), 2.600 (ss_cold)
and 5.415 mV (ff_hot, missed). The ff_hot miss was 706 -> 596, where the chain's held node
sat +4.6 mV from the DAC after a fall of 0.42 V (failure 8 below).

Sequencer bench
---------------

The logic bench (``bench/seq.sh``, ``tb/tb_rinda_slice.sv``) runs the model without a
parameter file, the ideal slice, whose columns take their buffer's value at once. Its
tolerance on a settled column is ``settle_bound`` of 48 T plus 1 uV: 1 uV with the ideal
slice. With ``RINDA_PARAMS=FILE bash bench/seq.sh`` the model runs with a parameter file
of ``model_params.py --buffer`` and the tolerance follows that file's slew, tau, kick and
opening-step tables. ``bash bench/seq.sh --block-runs`` makes that file from the corner's
block runs first. It is the command bench ``seq_blocks`` (row logic_with_block_runs, no
failed check at any corner), so the sequencer's slots are also judged against the
columns' measured dynamics. The bench also checks that ``early_samples`` is 0.

=====================================================  ==========  ========  ===========
run                                                    tolerance   checks    failures
=====================================================  ==========  ========  ===========
``signoff sim CONFIG seq`` (ideal slice)               0.001 mV    137       0
``signoff sim CONFIG seq_blocks --corner tt`` (74 s)   0.677 mV    137       0
the same at ss_cold                                    0.474 mV    137       0
the same at ff_hot                                     0.833 mV    137       0
copy patched with sample_in_arm_phase (ideal slice)    0.001 mV    145       13
=====================================================  ==========  ========  ===========

The planted fault ``tests/faults/sample_in_arm_phase.patch`` lets rinda_seq take a load in
the arm phase and close its switches there. The bench's load 10 clocks into ARM then
samples 375 to 675 ns before the model is awake. Among the 13 failed checks are the
early-sample count (4 samples), the columns of that line (0 V) and the schedule checks.
It was run by hand on a copy, not through ``signoff run --only faults``.

Failures met
------------

1. **Operating points of the DAC take 350 to 500 Newton iterations.** Every operating
   point converges only through gmin stepping, even from the previous point of a DC
   sweep, so a sweep of all 64 codes U took 44 s. A shunt to ground on every node
   (``rshunt``) did not help and moved the end offsets by up to 0.2 mV. Fix: KLU with
   ``noopiter``, about 0.3 s a point, which now runs all 64 codes.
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

The readers of the block runs are tested in ``measure/tests/test_model_params.py`` on
synthetic runs: a clamped column of known slew and tau (recovered within 2%, rise and
fall apart), known kicks and opening steps, a column too slow to settle, a garbled file,
and operating points with a wrong tap or a wrong sub-string line at U = 0, 37 and 62.
