Corner benches
==============

Four short benches carry the slice's hold, supply ripple, wake and mismatch cases to the
corners where they are hardest. Each is a plain ngspice deck run by ``signoff``. Unless a
note says otherwise, every figure on this page comes from the extracted rinda_buf (from its
layout) with every other block as a schematic with estimated wire loads, and names the
command that made it, where CONFIG is a configuration that includes signoff/rinda.toml and
these benches' rows. The rinda_sh simulated is the one with dummies at its main gate.

Hold
----

``bench/hold.sp`` holds four rinda_sh, each driven through its own rinda_ls from a
sky130_fd_sc_hd__buf_2 and loaded by a rinda_buf that drives its column through a closed
out_a. The DAC is the real rinda_dac with its ten shifters, because the turn-off of the
sample gate races the next code (note 1 below) and only the real DAC gives that race its
true timing. Gate k samples in slot k of each line (codes 0, 512, 1023 and 512). After two
lines at line rate the filtered rail vf is at its running level, which the bench checks
by printing vf's change between two lines of the same history (``vf_line_step_mv``, within
0.44 mV at every corner run). Each hold node then keeps its code through a whole line
(5.45 us) without a sample, while the DAC sits at the far end of the range from the held
code, so the open gate leaks towards the worst side. The figure ``droop_mv`` is the largest
change of the four held nodes over one line, starting 0.5 us after the gate opened, when
the buffer has recovered from the sample (that kickback is a budget term of its own, note 6
below). The limit is 0.5 mV, the only room left in the drive budget.

.. list-table:: Hold droop over one line (mV), signed per held code
   :header-rows: 1

   * - corner
     - temperature
     - code 0
     - 512, DAC above
     - 512, DAC below
     - 1023
     - droop_mv
     - vf under VDDA
   * - tt
     - -40 C
     - +0.384
     - +0.167
     - +0.207
     - -0.072
     - 0.384
     - 39 mV
   * - tt
     - 105 C
     - +0.235
     - +0.039
     - +0.053
     - -0.226
     - 0.235
     - 46 mV
   * - ss_cold
     - -40 C
     - +0.272
     - +0.149
     - +0.135
     - -0.114
     - 0.272
     - 36 mV
   * - ss_cold
     - 105 C
     - +0.219
     - -0.041
     - -0.034
     - -0.259
     - 0.259
     - 32 mV
   * - ff_hot
     - -40 C
     - +0.676
     - +0.342
     - +0.392
     - +0.513
     - **0.676**
     - 52 mV
   * - ff_hot
     - 105 C
     - +0.530
     - +0.212
     - +0.238
     - -0.024
     - **0.530**
     - 66 mV

These figures come before the rail-bypass fix of note 4, which brought the fast corner
under the limit. The slow-hot crossing (ss_cold at 105 C) met it already. The
held codes start within 3.2 mV of ideal at every corner run, which is the sample gate's
pedestal and the buffer's kickback together.

Command: ``signoff sim CONFIG hold --corner C --at temp=-40,105``.

Supply ripple
-------------

``bench/ripple.sp`` puts 50 mV at 100 kHz on VDDA after the gate has sampled code 512
from the real DAC at 3 us. The gate then stays open, so the hold node floats as it does
in a line and VDDA reaches it through the gate's own coupling, while the buffer drives the
panel ladder through a closed out_a. ``measure/ripple.py`` takes the 100 kHz amplitude on
VDDA and at the far end over the last three whole periods (13.5 to 43.5 us) and prints
20 log10 of their ratio as ``ripple_psrr_db``. The row holds at ff_hot, where the hold
node's leakage and the supply are highest, and the .ac rejection row covers every corner.

.. list-table:: Rejection at 100 kHz (dB)
   :header-rows: 1

   * - corner
     - transient (ripple_psrr_db)
     - .ac (psrr_db), same netlists
   * - tt
     - 59.7
     - not run
   * - ss_cold
     - 60.1
     - not run
   * - ff_hot
     - 60.5
     - 60.4

At ff_hot the transient and the .ac run agree within 0.1 dB, so the .ac figure's bench
tie of 1 Gohm does not flatter it. The tt and ss_cold transients were run once for the
record, outside the row.

Commands: ``signoff sim CONFIG ripple --corner C`` and
``signoff sim CONFIG psrr --corner ff_hot``.

Wake at the end of a VDDA ramp
------------------------------

``bench/wake_ramp.sp`` ramps VDDA from 0 to the corner's value in 10 us with both
references held (0.3 V and 4.2 V through 2 ohm), and ``en`` rises as the ramp ends. The
sequencer is co-simulated as in the slice bench, so the wake schedule is its own:
two-clock synchroniser, BIAS for 40 clocks, ARM for 40 clocks, then READY. Reset is
released 109 clocks before the edge on which READY rises, so the line timer's load falls
on that very edge and is ignored, and the first line starts 109.5 clocks (5.475 us) after
READY. That is the worst wake phase, since a load
missed by one clock costs a whole line. The bench
holds one DAC, four sample gates (three stay open as the DAC's load), one buffer and its
two columns, the bias and the 16 shifters they use. Code 1023 reaches column 1 first, and
``wake_us`` runs from ``en`` rising to column 1's far end within 10 mV of 4.1962 V.

.. list-table:: Wake after a VDDA ramp (us from en rising)
   :header-rows: 1

   * - corner
     - READY
     - slot a_1
     - wake_us
   * - tt
     - 4.126
     - 9.601
     - 10.31
   * - ss_cold
     - 4.126
     - 9.601
     - 10.30
   * - ff_hot
     - 4.126
     - 9.601
     - 10.30
   * - ss_cold at 105 C (schematic rinda_buf)
     - 4.126
     - 9.601
     - 10.34

The column's last 10 mV take 0.70 to 0.74 us after its switch closes, set mostly by the
panel ladder rather than the buffer, so the corners differ little. The slice bench reads
10.22 us at tt because its first line comes two clocks earlier (note 3 below).

Command: ``signoff sim CONFIG wake_ramp --corner C`` (and ``--at temp=105`` at ss_cold).

Mismatch at the corners
-----------------------

The chain bench (``bench/chain.sp``) ran 30 fixed-seed mismatch samples at ss_cold and at
ff_hot against the uniformity limit of +/-24 mV on mean +/- 3 sigma.

.. list-table:: Mid-code far end minus 2.25 V, 30 samples (mV)
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - ss_cold
     - +0.32
     - 4.29
     - -12.57
     - +13.20
   * - ff_hot
     - +0.79
     - 4.28
     - -12.04
     - +13.61

Commands: ``signoff sim CONFIG chain --corner ss_cold --samples 30`` and the same at
ff_hot. A sample takes about 22 s (ss_cold) to 28 s (ff_hot) of ngspice time.

Uniformity at the ends of the code range
----------------------------------------

The chain netlist is kept in ``bench/chain_body.spice``, with the code as the parameter
``code``. ``bench/chain.sp`` sets code 512 and prints ``mid_dev_mv`` as before.
``bench/chain_ends.sp`` takes its code from the row's ``at`` and prints ``end_dev_mv``,
the far end 5.9 us after the start less 0.3 + code x 3.9 / 1024 V (0.3 V at code 0,
4.1962 V at code 1023), and ``end_hold_dev_mv``, the same for the hold node. Sample and
read times are those of the mid-code bench. The rows ``uniformity_bottom`` and
``uniformity_top`` print mean +/- 3 sigma of ``end_dev_mv`` over 30 fixed-seed samples at
tt against +/-24 mV and gate nothing. They are two rows rather than one row over both
codes, so each code's statistic is taken over its own samples and printed on its own line.

.. list-table:: Far end minus ideal at the end codes, 30 samples at tt (mV)
   :header-rows: 1

   * - code
     - netlist
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - 0
     - extracted rinda_buf
     - -0.41
     - 6.54
     - -20.04
     - +19.21
   * - 1023
     - extracted rinda_buf
     - -6.56
     - 14.04
     - **-48.69**
     - **+35.57**
   * - 0
     - schematic
     - +2.23
     - 5.97
     - -15.67
     - +20.14
   * - 1023
     - schematic
     - -1.69
     - 14.91
     - **-46.41**
     - **+43.03**

Code 0 holds the bound and code 1023 misses it on both sides. At the top code only the
pMOS pair follows the input, because both nMOS-pair inputs sit on their clamps, and the
clamp lines' difference adds to the offset (rinda_buf notes, item 15). The hold node's
own error stays within 4.7 mV at code 0 and 2.8 mV at code 1023 in every sample.

Commands: ``signoff sim CONFIG chain_ends --corner tt --at code=0`` and ``--at
code=1023`` (extracted), and the same with ``--schematic``. A run takes 28 to 29 s of
ngspice time with the extracted buffer (25 s of it the analysis) and 19 to 21 s with the
schematic. The mid-code ``chain`` at tt without mismatch reads -0.824 mV on the far end and
-0.812 mV on the hold node, the same before and after the netlist moved into the shared
file (``signoff sim CONFIG chain --corner tt --samples 0``).

CI time
-------

The closing CI run of commit 66f2ee1 took 36 minutes of wall time on 8 cores and 255.8
CPU-minutes of ngspice, against an aim of 30 minutes and 240 CPU-minutes. Three changes
were tried against it:

- The planted sub-string fault reran the 30-sample gray rows at three corners one run at a
  time (2218 s in the closing run of 68e77b2). It now aims at the short nominal bench
  gray_short, and the whole faults phase took 110 s.
- The DAC's 64 operating points each went through gmin stepping from zero. They now start
  from the code-0 point, with the same solution, and the gray bench fell from 71.0 to 61.7
  CPU-minutes between the two closing runs (real-number model notes, failure 1).
- The chain benches with a 20 ns print step (and so a 20 ns largest internal step) instead
  of 5 ns ran 15 to 19 s instead of 21 to 25 s a sample, but moved mid_dev_mv by 0.24 mV
  at ff_hot (sample 7) and end_dev_mv by 0.03 mV, hand runs of the closing run's own decks.
  A locked figure that moves with the time step is not converged at the coarser step, so
  the change was not kept.

The end-code rows added 24.4 CPU-minutes. On the loaded machine the slice ran 870 to 926 s a
corner, against 368 to 375 s in the run of 68e77b2, so the CPU figure itself grows with the
load.

The closing CI run of commit 4a4f78d took 37 minutes and 266.3 CPU-minutes over 571 runs.
The race bench added 2.5 CPU-minutes and its planted fault 2.3 (faults phase 143 s). The
gray bench rose from 61.7 to 73.9 CPU-minutes with the 20 code-delay stages in the DAC's
operating points, and the slice ran 923 to 961 s a corner. The closing run of d1b7a50,
which adds only the model's short code-delay run to the agreement and logic benches, took
41 minutes and 280.7 CPU-minutes over 577 runs (faults phase 217 s, gray 70.1, agree 29.4
against 24.8, and the unchanged end-code chain 29.8 against 24.2), so the difference is
mostly the machine's load.

Design failures
---------------

1. **A stiff DAC stand-in took 52 mV off a held 1023.** The first hold bench (with the
   rinda_sh that has no main-gate dummies and the schematic rinda_buf) fed each gate from a
   source through 2 kohm that moved to the next code 25 ns after the samp line fell
   at its buf_2, as the sequencer moves the code. At ss, 105 C with high passives the fine
   gate opened 25.4 ns after that edge (23 ns after rinda_sh's own samp input), so the stiff
   source still reached the node through it, and code 1023 was held at 4.144 V. With the
   real DAC the next code comes after the shifter and bit-line delays and rises with the
   DAC's own settling, and the held error is -1.4 mV. Fix: the hold bench runs the real
   DAC. At this crossing rinda_dac's code delay now keeps the next code off dac_out until
   3.2 ns after the fine gate has opened (DAC notes, Sample gate against the next code).
2. **A harmonic leaked into the ripple amplitude.** The first fit of ``measure/ripple.py``
   had a quadratic baseline and the tone alone. A second harmonic of ten times the tone's
   size moved the amplitude by 14%, because a harmonic is not orthogonal to the baseline
   terms. Fix: the fit holds the second and third harmonics and a cubic baseline. A slow
   exponential of fifty times the tone now moves it by 1.4%.
3. **The slice bench's wake is two clocks short of the worst.** With reset at 100 ns and
   ``en`` at 1.49 us, READY rises two clocks after a load, so the first line starts
   107.5 clocks after READY instead of 109.5 (0.1 us). This was seen in a co-simulation of
   the sequencer alone with the slice bench's sources. The wake-ramp bench places the load
   on READY's own edge.
4. **Droop of 0.68 mV at ff_hot, -40 C, against 0.5 mV.** After each sample the drivers of
   rinda_sh charge the gates that sit on the filtered rail (main and fine pMOS gates, the
   nMOS dummies' gates) from C_f once the bypass has turned off, so vf falls 32 to 66 mV
   under VDDA. Through the line it recovers through R_f (17 mV over the line at ff_hot,
   -40 C), and those gates couple 2% (code 512) to 4.4% (code 0, where the nMOS dummies'
   channels are on) of the recovery into the floating node, upwards at every code. These
   coupling figures come from a hand run of an earlier version of the bench at ff_hot,
   -40 C (the schematic rinda_buf, code 1023 in slot 1 of line 3), which saved vf and the
   hold nodes. Leakage is not the cause, since the droop is larger cold than hot. Hand
   runs of the bench with the rinda_sh that has no dummies at its main gate show how the
   droop at ff_hot splits:

   .. list-table:: droop_mv at ff_hot (mV), bench/hold.sp with each rinda_sh
      :header-rows: 1

      * - rinda_sh
        - -40 C
        - 105 C
        - vf under VDDA at -40 C
      * - no main-gate dummies
        - 0.579
        - 0.305
        - 34 mV
      * - main-gate dummies
        - 0.676
        - 0.530
        - 52 mV

   The main gate's dummies deepen vf's sag and put one more vf-driven gate on the hold
   node, yet the rinda_sh without them misses too at code 0 when cold. With the schematic
   rinda_buf, the earlier version of the bench read 0.40 mV there, so the extracted buffer
   adds about 0.2 mV at code 0 when cold, for a reason not found yet. The fix belongs to
   rinda_sh: less charge drawn from vf after the bypass opens, for example a bypass that
   stays on until the last driver has switched, or fewer vf-driven gates on the hold node.
   Fix (rinda_sh, described with its figures in the DAC and sample-gate notes, item 14):
   the bypass stays on until the last driver of the opening has switched, so their charge
   comes from VDDA. The row now reads 0.214 / 0.388 (tt), 0.196 / 0.341 (ss_cold) and
   0.279 / 0.475 mV (ff_hot) at -40 / 105 C, the last 0.025 mV under the limit, where the
   hold node's junction leakage pulls code 1023 down. The table above keeps the figures
   before the fix. Between lines, when no load comes, the node still floats for longer
   than a line (an estimate of about 2 mV at code 0 at ff_hot before the fix, not run).
5. **The first line is not a running line.** At tt, 105 C (schematic rinda_buf) the
   filtered rail after the first sample stood 21 mV above its level after the second,
   because in the first line the DAC was already at the sampled code and did not swing
   during the window. The bench now judges vf's running level on gate 2, whose history
   before its slot is the same in lines 2 and 3, and the droop windows start from line 2.
6. **The droop window caught the buffer's kickback.** The first windows started 75 ns
   after the gate opened. At ss, 105 C the DAC swings from code 1023 to 512 during gate 4's
   sample, the buffer follows the hold node's excursion and recovers over about 0.2 us, and
   its input pulled the floating node by up to 1.4 mV on the way (0.48 mV left at the window's
   start, read as droop). Fix: each window starts 0.5 us after its gate opened, and the
   kickback stays with its own term of the drive budget.
7. **The wake-ramp bench could not see a wake between 12.1 and 15 us.** Its record ended
   2.5 us after slot a_1, so any wake later than that printed 999 and failed the row
   although the limit is 15 us (seen at ss_cold after the sample gate's bypass change,
   whose real cause is the DAC notes' item 16). Fix: the record runs to 15 us after
   ``en``, just before line 2 moves column 1 to code 0.

Time step of the pedestal benches
---------------------------------

``bench/shped.sp`` and ``bench/dacstep.sp`` read a step of a few tenths of a millivolt on
a node at up to 4.2 V. With the kit's default tolerances (reltol 1e-3) and a 0.2 ns step,
the transient's error control left single figures off by up to 0.50 mV in shped (code 768,
ss_cold, VDDA 4.5 V) and 0.98 mV in dacstep (code 1023, ff_hot, -40 C), in either
direction, against converged runs. Both decks now run with reltol 3e-5 and a 0.5 ns step.

The setting was chosen from copies of each deck that differ only in reltol and the step of
``tran``, run with ``signoff sim`` at one condition and compared with the tightest run,
reltol 1e-6 and 0.02 ns. The deviation is the largest over every figure the deck prints
(ten pedestals in shped, seven residues, pedestals and held errors in dacstep). Times are
ngspice analysis times on one thread. They vary by about 20% with the load on the machine,
which is why a larger step is not always faster below.

.. list-table:: Convergence at ff_hot (shped at VDDA 4.5 V, dacstep at -40 C)
   :header-rows: 1

   * - reltol
     - step
     - shped pedestal_mv
     - deviation
     - time
     - dacstep pedestal_mv
     - deviation
     - time
   * - 1e-3
     - 0.2 ns (old)
     - 0.765
     - 0.431
     - 25 s
     - 0.990
     - 1.000
     - 121 s
   * - 1e-3
     - 0.1 ns
     - 0.674
     - 0.041
     - 35 s
     - 0.925
     - 0.188
     - 203 s
   * - 1e-3
     - 0.05 ns
     - 0.682
     - 0.019
     - 63 s
     - 0.925
     - 0.036
     - 401 s
   * - 1e-4
     - 1 ns
     - 0.664
     - 0.044
     - 11 s
     - 0.896
     - 0.034
     - 79 s
   * - 1e-4
     - 0.5 ns
     - 0.664
     - 0.047
     - 14 s
     - 0.886
     - 0.057
     - 99 s
   * - 1e-4
     - 0.2 ns
     - 0.671
     - 0.078
     - 22 s
     - 0.903
     - 0.048
     - 188 s
   * - 3e-5
     - 1 ns
     - 0.676
     - 0.009
     - 19 s
     - 0.903
     - 0.019
     - 161 s
   * - 3e-5
     - 0.5 ns (new)
     - 0.667
     - 0.016
     - 21 s
     - 0.909
     - 0.016
     - 111 s
   * - 1e-5
     - 2 ns
     - aborted
     -
     -
     - not run
     -
     -
   * - 1e-5
     - 1 ns
     - 0.680
     - 0.005
     - 21 s
     - 0.916
     - 0.007
     - 173 s
   * - 1e-5
     - 0.5 ns
     - 0.678
     - 0.006
     - 23 s
     - 0.915
     - 0.007
     - 161 s
   * - 1e-5
     - 0.2 ns
     - 0.678
     - 0.006
     - 30 s
     - 0.915
     - 0.007
     - 252 s
   * - 1e-5
     - 0.05 ns
     - 0.681
     - 0.006
     - 65 s
     - 0.919
     - 0.004
     - 499 s
   * - 1e-6
     - 0.02 ns
     - 0.681
     - reference
     - 158 s
     - 0.922
     - reference
     - 890 s

The settings were checked once more at a second condition against reltol 1e-5 and
0.05 ns, shped at ss_cold, VDDA 4.5 V (where its row is closest to the limit) and dacstep at
ss_cold, 105 C (where its residue is largest).

.. list-table:: Second condition, ss_cold
   :header-rows: 1

   * - reltol, step
     - shped pedestal_mv (4.5 V)
     - deviation
     - dacstep pedestal_mv / residue_mv (105 C)
     - deviation
   * - 1e-3, 0.2 ns (old)
     - 1.247
     - 0.495
     - 0.745 / 0.099
     - 0.142
   * - 1e-4, 1 ns
     - 1.279
     - 0.055
     - 0.814 / 0.116
     - 0.025
   * - 3e-5, 1 ns
     - 1.310
     - 0.020
     - not run
     -
   * - 3e-5, 0.5 ns (new)
     - 1.304
     - 0.018
     - 0.797 / 0.114
     - 0.012
   * - 1e-5, 0.5 ns
     - 1.316
     - 0.006
     - 0.791 / 0.114
     - 0.007
   * - 1e-5, 0.05 ns
     - 1.321
     - reference
     - 0.793 / 0.114
     - reference

At reltol 1e-4 the deviation does not fall as the step shrinks (0.034 to 0.078 mV), and
shped at 1 ns misses 0.05 mV at ss_cold, so that tolerance is not converged even where one
step happens to land inside. reltol 3e-5 at 0.5 ns stays within 0.02 mV at all four
conditions and costs about what the old setting did. At reltol 1e-5 a 2 ns step stopped
shped at 800 ns with a time step too small, so the step is kept at 0.5 ns for margin.

Figures at the rows' conditions, with the old and new settings (schematic, since neither
bench holds a rinda_buf):

.. list-table:: Pedestal rows, old / new setting (mV)
   :header-rows: 1

   * - corner
     - shped pedestal_mv, 4.5 V
     - 5.5 V
     - dacstep pedestal_mv, -40 C
     - 105 C
     - dacstep residue_mv, -40 C
     - 105 C
   * - tt
     - 1.029 / 0.978
     - 1.173 / 1.013
     - 0.623 / 0.620
     - 0.638 / 0.454
     - 0.014 / 0.007
     - 0.027 / 0.026
   * - ss_cold
     - 1.247 / 1.304
     - 1.182 / 0.920
     - 0.862 / 0.827
     - 0.745 / 0.797
     - 0.041 / 0.040
     - 0.099 / 0.114
   * - ff_hot
     - 0.765 / 0.667
     - 0.898 / 0.848
     - 0.990 / 0.909
     - 0.497 / 0.526
     - 0.042 / 0.002
     - 0.051 / 0.006

Every row is met with the new setting. The worst is shped at ss_cold, 4.5 V (1.304 mV at
code 0, 0.20 mV under the limit), which rose by 0.06 mV. The largest single moves were code
1023 in dacstep at ff_hot, -40 C (-0.990 to -0.014 mV) and code 768 in shped, by 0.43 mV at
ff_hot and 0.50 mV at ss_cold (both at 4.5 V). The dacstep residue at ff_hot fell from
0.04-0.05 to under 0.01 mV, so most of the old figure there was error of the solver. The
crossing of dacstep listed under Open points in DAC, sample gate, level shifter and bias
(ff, 105 C, VDDA 4.5 V) reads 1.121 mV at code 768 with the new setting and 1.431 mV with
the old one.

One run of shped takes 19 to 22 s and one run of dacstep 126 to 156 s of ngspice time with
the new setting, against 18 to 20 s and 122 to 138 s with the old one, with a full sign-off
sharing the machine. The crossing above took 173 s (new) and 154 s (old) under the same
load, so dacstep sits close to the 3-minute budget of a run.

Commands: ``signoff sim CONFIG shped --corner C`` and ``signoff sim CONFIG dacstep
--corner C`` (the rows' sweeps) for the new figures, and the decks before this change with
``--at vdd=4.5,5.5`` or ``--at temp=-40,105`` for the old ones. The crossing is
``signoff sim CONFIG dacstep --corner ff_hot --at temp=105 --at vdd=4.5``. The tables under
Pedestal from a resistive source and Hold droop in DAC, sample gate, level shifter and bias
still hold figures from the old setting.

The hold bench keeps the default tolerance. Its droop is a slow leakage figure, and a run
at reltol 3e-5 at ff_hot, 105 C (``signoff sim`` of a copy of bench/hold.sp with that
option) read 0.475 mV against 0.473 mV at the default, for 489 s of ngspice time.

Slice figures
-------------

``measure/slice_post.py`` reads the slice bench's ``slice.dat`` (the far ends, ``en`` and the
eight select lines at the sequencer's outputs) and prints six figures. An event is one
closing of a column's switch, and the n-th closing of a column belongs to line n.

=====================  =========================================================================
figure                 definition
=====================  =========================================================================
``wake_us``            from ``en`` rising to the last time column 1's far end is outside 10 mV
                       of its first code, up to en + 15 us or its second closing, whichever
                       comes first; 999 when it is outside at that time
``drive_err_mv``       lines 2 and 3: worst far-end error 2.5 us after closing, and for an odd
                       column also at its line's end, after its switch opened
``settle_us``          lines 2 and 3: worst time from closing to the far end's last exit of the
                       10 mV band while the column is driven (an odd column until out_a opens,
                       an even one to the line's end); 999 when it is outside at the end
``func_err_mv``        line 4, as drive_err_mv
``float_step_mv``      lines 2 and 3: worst change of the far end from 1 ns before the column's
                       select line falls to 1 ns before it rises again (or the record's end)
``buffer_spread_mv``   lines 2 and 3: for each line and parity, the four buffers' 2.5 us
                       errors, largest minus smallest (signed); the worst of the four groups
=====================  =========================================================================

The floating step is read on the far end, 1 ns ahead of the select line at the
sequencer's output, so the switch itself (a shifter's delay later) has not moved yet. It
holds the output switch's own charge and whatever the buffer's next step couples through
the open switch. The spread needs the four columns of a group to step between the same
codes, as the P and P-bar lines do, and fails otherwise. The rows are float_step (at most
0.5 mV at every corner) and the locked wake, drive, settle and function rows; the spread
has no row yet.

The script was tested on synthetic records (``measure/tests/synth.py``) only: the slice
bench was not run for these figures. The tests include a first line held 50 mV off (wake
999, which fails the row), a wake of 14.84 us known in closed form and one past 15 us
(999), an even column settling 2.68 us after closing (printed, no longer cut at 2.55 us),
an unsettled event (999), floating steps of 0.3, 0.8 and -1.2 mV in both orders, and a
spread of 6.11 mV in both orders of the four buffers.

DAC selectors at every code
---------------------------

``bench/dacsel.py`` (bench ``dacsel``) runs the DAC block deck of ``bench/model_params.py``,
one operating point at each code U = 0..63 with L = U mod 16, and compares, within each
operating point, VL with t_U, VH with t_U+1 and dac_out with s_L. ``sel_err_mv`` is the worst
\|dac_out - s_L\| (the 4-bit selector carries no DC current, so a right line is exact) and
``sel_end_mv`` the worst \|VL - t_U\| or \|VH - t_U+1\|, which is the 6-bit selector's stack
drop for a right tap and about a tap's 61 mV for a wrong one. The rows dac_select (0.1 mV)
and dac_select_ends (0.5 mV, the selector drop of the drive budget) hold at every corner.

=======  ===========  ===========  =================
corner   sel_err_mv   sel_end_mv   ngspice
=======  ===========  ===========  =================
tt       0.00004      0.204        17 s
ss_cold  0.00003      0.139
ff_hot   0.00008      0.310
=======  ===========  ===========  =================

Schematic, ``signoff sim CONFIG dacsel --corner C``. The planted fault
``tests/faults/dac_rom_tap_neighbour.patch`` wires the VL-side devices of tap 37 (nMOS and
pMOS) to tap 38. On a patched copy at tt, sel_end_mv read 48.9 mV (dac_select_ends fails)
and sel_err_mv stayed 0.00004 mV. The fault was run by hand on a copy, not through
``signoff run --only faults``.

Operating points of the .ac benches
-----------------------------------

The loop and psrr benches take their .ac about an operating point, and at some corners
ngspice reaches it only through its transient fallback. On the extracted buffer at ss_cold
Newton, gmin stepping and source stepping all fail for a buffer in unity gain, and the
psrr chain at ss_cold, code 1023, VDDA 4.5 V does the same. The schematic buffer converges
directly, and so do the other corners. Neither a nodeset of the bias lines and outputs,
gmin, rshunt, pivot tolerances nor KLU changed that.

The fallback is a transient of fixed length, 10 us by default. That was too short twice.
The buffer with both switches open stopped 2.4 mV short of its settled output (loop,
ss_cold), and the hold node behind its 1 Gohm tie, a 0.5 ms time constant, stopped 26 mV
from its leakage balance (psrr_ends, ss_cold, code 1023, 4.5 V, where it settles 78 mV
below the tie). Each bench therefore sets ``optran 1 1 1 STEP STOP 0``, so that Newton and
both stepping methods are still tried first, and the fallback runs 100 us in the loop
bench and 5 ms in the psrr chain.

Each bench also checks the point it used and prints ``op_tran_dev_mv``:

* loop: every source steps up at time zero with every node at 0 V and the circuit runs
  150 us; the figure is the largest difference between that run's end and the operating
  point over vo, vbn, vbp and the inner nodes a2, b2, fpp, fnp, tn and tp of both buffers.
* psrr and psrr_ends: a 2 ms transient starts from the operating point with the 1 Gohm
  tie; the figure is the largest move of the hold node, the buffer output and the far end.
  A point that is no equilibrium drifts, and 2 ms is four time constants of the hold node.

The rows loop_op_point, psrr_op_point and psrr_ends_op_point hold the figure to 0.1 mV.
Runs while the benches were written (``signoff sim signoff/rinda.toml BENCH --corner C``,
the extracted buffer of the signed-off layout): loop 0.016 mV at ss_cold (phase margin
63.5 deg, as before), 0.0001 mV at tt and 0.008 mV at ff_hot; psrr_ends at ss_cold
0.072 mV at code 1023 with VDDA 4.5 V and at most 0.0005 mV elsewhere, with the rejection
there 43.1 dB against 42.8 dB read about the short fallback's point.

KLU
---

Every transient deck sets ``.options klu``. Each bench was run at tt with and without it
(``signoff sim`` for the run, then the same run.sp with the option added, in ngspice
alone): every printed figure agreed within 0.014 mV, and the loop's phase margin at
ss_cold within 0.001 deg. The psrr bench with KLU read 59.413 dB at tt, against 59.4 dB in
the last sign-off run without it. These runs used the signed-off buffer and layout. The slice bench at tt printed the same wake, drive, settle and
function figures to five digits, with 35,004 time points against 35,017, and its far ends
agreed within 0.16 mV point by point while slewing. ngspice time fell as follows.

==============  ===========  ========
bench           default (s)  KLU (s)
==============  ===========  ========
slice           370          241
wake_ramp       59.8         47.0
hold, each      44.5         31.4
dacstep, each   41.1         31.6
servo           33.6         23.3
ripple          28.9         20.4
startup         14.0         9.8
power           10.1         8.1
chain, sample   9.7          8.2
==============  ===========  ========

The small benches (bias, lsdelay, sleep) take 0.1 to 0.3 s longer with KLU and keep it,
so that every transient deck runs the same solver.
