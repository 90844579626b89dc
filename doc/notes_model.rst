Real-number model
=================

``rtl/rinda_model.sv`` models the slice from the DAC's bit lines to the far end of each
column with the slice's own ports (the sequencer's outputs in, ``hold`` and ``col`` out).
Every figure in it comes from a parameter file that ``bench/model_params.py`` writes from
block runs of the schematic at one corner and mismatch sample. Without the plusarg
``+rinda_params=PATH`` the model is the ideal slice: 65 equal taps from 0.3 V to 4.2 V,
sub-string ratios k/16, and no end offset, pedestal, buffer error or mismatch.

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
are measured at U = 0, 15, 16, 32, 47, 48 and 63 (both sides of each change of selector
type) and taken linear in U between them.

The held node after a sample of the code is

.. math::

   V_{hold} = V_{dac} + p(V_{dac})

with the pedestal p linear between five measured levels and flat beyond them. A buffer's
output is its settled transfer B(V_hold), linear between 14 measured input levels, so the
offset change where the input pairs hand over is kept; beyond them the offset is held. A
column approaches B(V_hold) with the time constant ``column_tau`` while its switch is closed
(0.3 us unless the file gives it), updated every 5 ns by the exact first-order step, and
keeps its value while its switch is open or ``buf_en`` is low.

=================  ==============================================================
function           value
=================  ==============================================================
``dac_of_code``    V_dac of a code
``held_of_code``   V_hold: settled held node after a sample of the code
``far_of_code``    B(V_hold): settled far end through the buffer
=================  ==============================================================

A hold node follows V_dac of the code on ``dac`` while its ``samp`` line is high and
``buf_en`` is high, and takes V_hold when ``samp`` falls. An ``out_a`` and ``out_b`` pair
closed together is counted in ``overlaps`` and displayed. The file is read on the first
use of any function, so a testbench may call the functions from its own initial block.

Parameter file
--------------

One ``name index value`` (or ``name value``) a line, in volts and seconds. An unknown
name, a gap in a table, a value that is not a number, or a missing tap or ratio stops the
simulation with ``$fatal``. Taps and ratios need not rise, so that a DAC that is not
monotonic reaches the gray rows as a figure.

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
``column_tau``           column time constant (optional)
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
          one operating point at each of the seven codes U        (U = 0), e_L, e_H
pedestal  rinda_sh through its own rinda_ls and output cell,      pedestal at 0.3,
          fed through 2 kohm with three held gates on its input,  1.275, 2.25, 3.225
          one 160 ns slot a level with a 75 ns sample             and 4.196 V
buffer    the netlist's rinda_buf (extracted where drawn) with    settled far end at
          out_a closed into its column ladder, a transient        0.3 to 4.2 V in
          staircase of its input, 2 us a level (``--buffer``)     0.3 V steps
========  ======================================================  ==================

The taps are those of the operating point at U = 0, where the selectors' current enters
the string next to VREFL and moves no tap by more than about 10 uV. At the other codes the
same current moves the taps near its entry by up to 0.17 mV (tt, sample 1), and e_L and
e_H are taken against the U = 0 taps so that this shift is part of them. Each operating
point also selects a different L (0, 15, 5, 10, 3, 12, 6), so every line of both 2-bit
groups of the 4-bit selector is driven once, and the run fails unless dac_out equals s_L
within 0.1 mV. Of the 16 first-level gates of the 4-bit selector seven are run this way;
the other nine, and the 6-bit selector at the 57 codes not run, are taken as decoded.

Checks of the model against the transistors, made once with decks run by hand on the
schematic:

- dac_of_code against an operating point of the DAC at 22 codes, ff_hot, seed 1 (segment ends, 255 to 257,
  511 to 513, 767, 768, 1008 and codes inside segments): within 67 uV.
- e_L and e_H between the measured codes against a sweep of all 64 codes U, tt, seed 1:
  within 0.096 mV. The remaining error is the code-to-code part of the offsets, about
  +/-0.04 mV and opposite at the two ends, which comes from each segment's own mismatch
  (I_sub follows V_seg, the source and sink do not); more measured codes do not reduce
  it (11 codes gave 0.079 mV).
- The pedestal between five levels against 17 levels from 0.3 to 4.196 V, seed 1: within
  0.13 mV at ff_hot and 0.095 mV at tt.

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

The first three columns are the worst sample (sample 12 for INL and sample 20 for the
steps at every corner); ngspice time is elapsed time on one thread, mean and range, on a
shared machine. The same seed gives the same figures on a second run, and two seeds give
different taps. A ``--buffer`` run at ss_cold without mismatch took 21.1 s of ngspice time
(DAC 8.1 s, pedestal 5.9 s, buffer 7.2 s).

The planted fault ``tests/faults/dac_substring_taps_swapped.patch`` transposes the
sub-string's taps s6 and s7. Under it the model's ratios fall from L = 6 to L = 7, and at
tt with three samples min_step_lsb is -1.02 to -0.99 LSB (gray_monotonic fails), inl_lsb
1.25 to 1.42 and dnl_lsb 1.99 to 2.02.

Failures met
------------

1. **Operating points of the DAC take 350 to 500 Newton iterations.** Every operating
   point converges only through gmin stepping, even from the previous point of a DC
   sweep, so a sweep of all 64 codes U took 44 s. A shunt to ground on every node
   (``rshunt``) did not help and moved the end offsets by up to 0.2 mV. Fix: KLU with
   ``noopiter`` (about 0.3 s a point) and seven measured codes, with the offsets linear
   between them (the error is given above).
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
