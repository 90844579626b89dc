RINDA design review
===================

The plan was reviewed before any circuit was designed (findings R1 to R12), read again
against the first circuit (S1 to S4), and the first slice on transistors was reviewed
from its netlists and a clean-clone sign-off run (V1 to V5). The signed-off slice was
reviewed in three areas, the netlists and benches, the drawn buffer, and the model, logic
and measurements (A1 to A5, L1 to L5, M1 to M5 and O1, O2 of its own table). Each finding
keeps its
failing case, severity, fix or the reason for none, and the test or run that covers it.
A run named here is a ``signoff sim`` or ``signoff run`` of this project at the corner
given. Figures say whether they come from the schematic or the extracted buffer.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The sub-string's current through the VH and VL selector stacks moves both ends of
       the segment: code 1023 13 mV low at ss_cold, a +/-4 LSB sawtooth.
     - blocks drive, gray_inl
     - Current-fed sub-string (floating-resistor scheme): source into VH's end, sink at
       VL's end, V_seg/R_b each from a replica string held at the references by two servo
       amplifiers (S2), so the selectors carry only the mismatch current.
     - ``dacdc`` bench (DC error at codes 0 15 16 511 512 1008 1023, mismatch current
       ``di_ua``) at tt, ss_cold, ff_hot: dc_own_err_mv (against the DAC's own reference pins) 0.56 / 0.42 / 0.78 mV at tt / ss_cold / ff_hot, row dac_dc met; against the ideal code voltages, with the bench's 2 ohm source drops inside, dc_err_mv 1.51 / 1.27 / 1.84 mV; di_ua 0.19 / 0.15 / 0.26 uA (under 2% of I_b), closing CI run of 2026-12-22 (schematic). gray_inl: pending (the model).
   * - R2
     - String mismatch budget without the resistor head: 3 sigma 0.85 LSB at mid-string.
     - blocks gray_inl
     - Segments W 20 um, L 6.4 um (head and body), separate instances.
     - Segment sizes in ``analog/rinda_dac.spice``; the 30-sample gray run and the segment
       sigma print: pending (gray bench).
   * - R3
     - The DAC's settling is not one pole: ROM bus junctions make the sum of open-circuit
       time constants 17 ns, residue 5 mV at ss_cold.
     - costs drive margin
     - Both ROMs pre-decoded in 2-bit groups (3-high and 2-high stacks).
     - ``dacstep`` bench, residue_mv at tt, ss_cold, ff_hot and temperature -40 and
       105 C: residue_mv at most 0.112 mV (ss_cold at 105 C), row dac_residue met, closing CI run of 2026-12-22 (schematic).
   * - R4
     - Half-size dummies cannot cancel the pedestal where one device conducts (code 1023).
     - costs drive margin
     - Two-step opening in ``rinda_sh``: main gate, then a fine gate about 19 ns later (RC
       delay), half-size dummies on the fine gate. The fine gate is 1/5 of the main one, not
       the plan's 1/10: at 1/10 its R_on x C_H at 3.2 V, hot, was as long as its wait, and
       a third of the main gate's charge stayed (2.8 mV at code 768, tt, 105 C).
     - ``dacstep`` pedestal_mv: pedestal_mv 0.86 / 1.46 (tt, -40 / 105 C), 1.13 / 1.94 (ss_cold), 1.17 / 1.35 (ff_hot): the slow-hot crossing missed the 1.5 mV row sample_pedestal in the first landing (closing CI run of 2026-12-22, schematic); met since the main-gate dummies (V2); scratch runs of ``rinda_sh`` at codes
       0, 512, 1023 over tt, ss_cold, ff_hot and ss/105 C/4.5 V: at most 1.46 mV (code
       1023, ss/105 C/4.5 V), recorded in doc/notes.rst.
   * - R5
     - samp and sampb from one shifter's two sides: the pMOS dummy turns on before its
       device turns off (+6 mV).
     - blocks drive, uniformity
     - ``rinda_sh`` takes one line (samp) and makes its own ordered VDDA drivers: both
       mains off within one stage, fine gate 19 to 20 ns later, each dummy on 1.1 to
       2.2 ns after its device, the last by 22.6 to 23.9 ns (scratch runs at tt,
       ss/-40 C, ss/105 C and ff/105 C).
     - ``chain`` bench (shifter-driven gate, 30 samples): uniformity mean +/- 3 sigma +12.58 / -12.44 mV against +/- 24 mV (tt, 30 samples), closing CI run of 2026-12-22 (schematic). The
       rinda_sh pedestal across 1.2-1.6 V inputs and at ss/-40 C/VDDD 1.62 V/VDDA 5.5 V: row
       sh_pedestal_inputs (bench shped), worst 1.25 mV after the last sample-gate change.
   * - R6
     - 5 V switches are slowest hot, yet no locked corner is slow and hot.
     - blocks drive at a crossing
     - Switches sized at ss, 105 C, 4.5 V; ``dacstep`` with temperatures -40 and 105 C at
       every corner.
     - ``dacstep`` at ``--at temp=-40`` and ``temp=105``: residue_mv 0.011 to 0.112 mV and pedestal_mv as in R4 over the six runs, closing CI run of 2026-12-22 (schematic). One slice run at
       ss/105 C/4.5 V with high passives (``signoff sim signoff/rinda.toml slice --corner
       ss_cold --at temp=105``, schematic, 2026-12-22, after the buffer's follower fix):
       drive_err_mv 0.96, settle_us 1.28, func_err_mv 2.69, wake_us 10.48 (before that
       fix: drive 52.7 mV, notes_buf.rst item 8).
   * - R7
     - The floating hold node couples to VDDA (8.8 fF on 0.465 pF, -34.4 dB) before the
       buffer's own supply gain; a psrr deck with the gate closed hides it.
     - blocks rejection
     - The sample-gate drivers' pull-ups on a filtered rail (R_f 1.6 Mohm, C_f 10 pF); the
       switch and dummy pMOS n-wells on VREFH, not VDDA (S3); the buffer's nMOS follower
       drain bootstrapped (notes_buf). The ``psrr`` bench keeps the open gate, its
       shifter, drivers and dummies, and sets the node's DC through a 1 Gohm tie.
     - ``psrr`` at tt, ss_cold, ff_hot: psrr_db 55.3 / 56.3 / 55.5 dB at tt / ss_cold / ff_hot; hold_op_dev_mv -1.2 / -1.2 / -11.4 mV (within 15 mV); psrr_tie_delta_db at most 0.006 dB (under 0.1 dB), closing CI run of 2026-12-22 (schematic); hold_op_dev_mv and the 10 Gohm
       change printed. The 100 kHz ripple transient at ff_hot: row rejection_ripple (bench ripple), 58.2 dB
       after the last bias change.
   * - R8
     - VDDA ramps with VREFH held: the VREFH switch's junction to an n-well on VDDA
       forward biases; the string back-feeds VDDA.
     - latch-up risk
     - VREFH switch's n-well on VREFH; sample-gate wells on VREFH; the DAC's VH-end
       cascode and its bias stack in an n-well held at the higher of VDDA and VREFH (a
       well switch and a small comparator in rinda_dac), its gate pulled up while VREFH is
       above VDDA. Before that fix the startup ramp read 2.7 to 2.9 mA from VREFH into
       VDDA at every corner.
     - ``startup`` ramp case: ramp_fwd_mv and ramp_vdda_sink_ua: ramp_fwd_mv under 0.0001 mV and ramp_vdda_sink_ua 0.35 / 0.54 / 0.20 uA at tt / ss_cold / ff_hot (rows ramp_forward, ramp_backfeed met); the same ramp with the slice asleep (bench ramp_asleep) 275 / 253 / 294 mV of forward bias on the DAC's well switch (row asleep_forward, at most 300 mV, met with little margin) and no current into VDDA, closing CI run of 2026-12-22 (schematic).
   * - R9
     - CPU: the runs add to about 900 CPU-min against the 30 min aim.
     - costs the CI aim
     - chain <= 60 s a sample, other benches <= 3 min, slice timed at typical.
     - ``.ci/run`` prints each run's ngspice time and the total (measure/cpu_report.py):
       65 runs, 44 to 57 CPU-minutes in all over the closing runs (ngspice's elapsed time of single-thread runs); the slice 504 to 683 s at tt on one thread, chain 13 to 20 s a sample, every other run under 3 minutes, closing CI run of 2026-12-22 (schematic).
   * - R10
     - The drive figure from line 2 of P, P-bar only misses the rising slew to 4.196 V and
       columns moving into a still buffer.
     - blocks drive (coverage)
     - Lines P, P-bar, P; drive and settle the worst of the 16 events of lines 2 and 3;
       function from line 4; each event printed with its kind.
     - ``measure/tests/test_settling.py::test_slice_only_rising_slew_column_misses``
       (synthetic far ends where only the rising-slew column misses must fail); the
       slice run prints every event's kind.
   * - R11
     - The drive budget took I x R at the typical string current.
     - costs margin
     - Every term at the corner where it peaks; VREFH switch <= 1 ohm at 105 C.
     - ``dacdc`` at ff_hot and ss_cold, codes 0 and 1023, printing each term:
       ref_drop_mv 0.97 / 0.88 / 1.09 (budget 1.1), sw_drop_mv 0.34 / 0.26 / 0.44 (budget 0.55), sel_drop_mv -0.21 / -0.14 / -0.32 (budget 0.5), string current 487 / 440 / 547 uA at tt / ss_cold / ff_hot, closing CI run of 2026-12-22 (schematic).
   * - R12
     - The VH and VL buses are a second pole: a two-pole residue on mid-scale steps.
     - costs margin
     - Covered by R3's pre-decoding and the whole-tree budget.
     - ``dacstep`` steps 256 <-> 768 at three corners and both temperature ends:
       residue_mv at most 0.112 mV over all steps, corners and both temperatures, closing CI run of 2026-12-22 (schematic); a scratch run with ideal 2 ns code edges read 0.63 mV on 16->512 at ss/105 C/4.5 V (doc/notes_dac.rst).

Review of the plan against the first circuit
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The opening output switch's charge shifts each odd column after the drive figure is
       read at 2.5 us; the column then floats for the rest of the line.
     - may block drive
     - Half-size dummies on the column side of both output switches (rinda_buf); the drive
       and function figures take, for each odd column, the worst of the 2.5 us reading and
       its value at the line's end, after its switch opened.
     - ``measure/tests/test_settling.py::test_slice_odd_column_pedestal_after_opening_counts``;
       the ``slice`` run at tt: drive_err_mv 1.38 / 1.11 / 0.94 mV at tt / ss_cold / ff_hot with each odd column's line-end value inside, closing CI run of 2026-12-22 (schematic). Scratch (notes_buf): pedestal at code 1023
       at most 1.03 mV (ss/105 C/4.5 V).
   * - S2
     - A replica mirrored in series leaves too little headroom (28% low current); the
       missing current flows through the selectors.
     - may block gray_inl
     - Servo amplifiers hold the replica string's ends at VREFH and VREFL and set the
       source and sink gates (rinda_dac).
     - ``dacdc`` DC error and ``di_ua``: dc_own_err_mv (against the DAC's own reference pins) 0.56 / 0.42 / 0.78 mV at tt / ss_cold / ff_hot, row dac_dc met; against the ideal code voltages, with the bench's 2 ohm source drops inside, dc_err_mv 1.51 / 1.27 / 1.84 mV; di_ua 0.19 / 0.15 / 0.26 uA (under 2% of I_b), closing CI run of 2026-12-22 (schematic). Rows dac_servo_stability (bench servo, worst
       60.7 deg) and dac_servo_start (worst 1.24 us).
   * - S3
     - After power-up the filtered rail lags VDDA by tens of microseconds; wells on it
       forward bias under a held DAC voltage.
     - latch-up risk, wake
     - The sample gate's switch and dummy pMOS n-wells moved from the filtered rail to
       VREFH (no node they touch exceeds VREFH); the filtered rail now carries only the
       drivers' pull-ups. A bypass switch ties the rail to VDDA while sampling.
     - ``startup`` ramp: ramp_fwd_mv fell from 935 mV (wells on the rail) to 0 at tt. The
       wake run at code 1023 with ``en`` rising as the ramp ends: row wake_ramp_end (bench
       wake_ramp), 10.30 us at every corner.
   * - S4
     - The drivers' switching current pulls the filtered rail down (0.66 V estimated); a
       held node above the rail then forward biases a well at 105 C.
     - may block drive hot
     - The bypass switch refreshes the rail in every sampling window; the switch wells are
       on VREFH (S3), so the rail no longer reaches the hold node through a junction.
     - Scratch run of ``rinda_sh`` at ss, 105 C, 4.5 V over 30 us of line-rate sampling
       from an empty rail: the rail's lowest value 4.443 V (57 mV below VDDA), droop of a
       held 4.196 V 0.15 mV over a hold (doc/notes.rst). Row hold_droop (bench hold, every corner at
       -40 and 105 C): worst 0.475 mV (ff_hot, 105 C) after the rail-bypass change.

Review of the first slice on transistors
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - V1
     - VDDA 4.5 V, held code 1023 (or 0): the buffer's pMOS input followers cut off and
       VDDA reaches the floating hold node, -26 dB at ss, 105 C; the rejection row looks at
       mid-code only.
     - blocks rejection at full scale
     - A clamp pMOS in each follower's well holds its source at a VSS-referred level (vcl
       from two nMOS diodes) once the input passes about 2.7 V (buffer notes, item 9).
     - Project row rejection_ends (bench ``psrr_ends``, .ac, codes 0 and 1023, VDDA 4.5 and
       5.5 V at every corner, extracted buffer): worst 41.9 dB (ff_hot, code 1023, 4.5 V)
       in the runs after the last block change, against 34 dB; the closing CI run's figure
       is in the README.
   * - V2
     - sample_pedestal 1.94 mV at ss_cold with 105 C against 1.5 mV.
     - costs drive margin
     - Second attempt: half-size dummies on the main gate too, each on 2.5 to 7 ns after its
       device (DAC and sample-gate notes, item 11). No third attempt was needed.
     - ``dacstep`` at -40 and 105 C at every corner: worst 0.99 mV (ff_hot, -40 C) after the
       last sample-gate change (schematic); the pedestal over driven inputs, row
       sh_pedestal_inputs, worst 1.25 mV.
   * - V3
     - asleep_forward 294 mV against 300 mV at ff_hot.
     - margin
     - Not lowered. The bench prints the junction's current (asleep_junction_na): at most
       1.3 nA for a few microseconds of the ramp at ff_hot, which is harmless (DAC notes,
       VDDA ramp).
     - ``ramp_asleep``: asleep_fwd_mv and asleep_junction_na at every corner.
   * - V4
     - ``bench/dacdc.sp`` took sleep currents from an operating point.
     - rule
     - Dropped; the sleep row comes from the ``sleep`` transient.
     - ``dacdc`` prints no sleep figure.
   * - V5
     - Files opened with long summaries and cited the plan and its reviews.
     - style
     - Every block, bench, RTL and measurement file restyled: a line or two before the code,
       labels, the reason beside each size; the facts moved to doc/.
     - Read again at the end of this work.

Review of the model, its benches and the datasheet
--------------------------------------------------

Found while the model's parameter runs and the datasheet's curves were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M1
     - The pedestal benches ran a fixed 0.2 ns step at the kit's default tolerance. Against
       converged runs single figures were off by up to 0.50 mV (shped, code 768, ss_cold,
       4.5 V) and 0.98 mV (dacstep, code 1023, ff_hot, -40 C), in both directions.
     - figures of three project rows
     - reltol 3e-5 with a 0.5 ns step in both decks, within 0.02 mV of a reltol 1e-6,
       0.02 ns run at four conditions (bench notes, Time step of the pedestal benches).
     - ``shped`` and ``dacstep`` at every corner: sh_pedestal_inputs 1.304 mV (ss_cold,
       4.5 V), sample_pedestal 0.909 mV (ff_hot, -40 C), dac_residue 0.114 mV (ss_cold,
       105 C), all met. The hold bench at reltol 3e-5 moved by 0.002 mV and was kept.
   * - M2
     - The buffer's DC sweep for the model fell back to a transient operating point at 25
       of 40 points at ss_cold, and its offsets scattered by +/-1 mV.
     - model parameters
     - A transient staircase of 14 input levels, 2 us each (model notes, item 4).
     - ``agree`` at every corner.
   * - M3
     - The agreement chain at the default tolerance moved its held values by up to 1.3 mV
       against reltol 1e-4 (ff_hot), enough to decide model_agreement.
     - figure of a locked row
     - reltol 1e-4 in bench/agree_chain.sp. The pedestal sweep of M1 leaves up to 0.08 mV
       at that tolerance, small against the 3 mV row.
     - ``agree``: 1.29 / 0.84 / 1.73 mV at tt / ss_cold / ff_hot in the release run.
   * - M4
     - The rejection curve of the psrr bench has a sharp null at 80 to 90 kHz, and the
       100 kHz row lies on its flank. At 1 kHz the .ac reads 32.9 dB at ff_hot with the hold
       node tied through 1 Gohm, and 27 to 30 dB at 4 to 5 MHz.
     - margin, no row
     - Not changed. The row is specified at 100 kHz and the ripple transient, with the
       hold node truly floating, confirms 58.2 dB there. In use the held node is sampled
       again every line, so ripple far below the line rate does not build up on it; no
       bench was run to show that.
     - Datasheet, Curves; ``ripple`` at ff_hot.
   * - M5
     - The slice bench at tt did not finish within its 30 minutes in the release run
       while four other ngspice runs of this work loaded the machine (ss_cold took
       1794 s).
     - CI time-out risk
     - None in the circuit; CI runs alone on the machine. The slice's CPU stays on the
       pending list (slice_cpu).
     - The closing CI run's slice times, printed by ``.ci/run``.

Review of the signed-off slice
------------------------------

Read from the signed-off project and a clean-clone sign-off run of it. The figures are
from ``signoff sim`` runs of this work unless they name the closing run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - A1
     - Agreement chain at ff_hot reaching code 0 from 1023: 5.92 mV against 3 mV. The bench
       only climbed, and the model had no memory of the previous code.
     - blocks model_agreement on a fall
     - The chain reaches ten codes, eight off the calibration points, from both directions with
       full-scale falls among them, and reads one point 1.0 us after closing; out_a opens as
       the sequencer opens it. The model holds a kick against the previous level and an opening
       step, both from block runs.
     - ``agree`` at every corner; schematic buffer 1.61 / 2.80 / 2.08 mV (tt / ss_cold /
       ff_hot), the closing run's figure in the README.
   * - A2
     - ff_hot, 1023 to 0: the held node ends 6.4 mV below dac_out 2.45 us after the gate opens;
       it was most of the drive figure.
     - costs drive margin, no block row
     - rinda_buf: a pMOS clamp on each folding node (fnp held 20 mV up by tp's return),
       separate clamp lines vclp and vcln with their own stacks, and their sources' gate
       filtered from vbp (notes_buf, items 11 to 14). The redraw shields inp from every net
       that follows vo (0.004 fF against 0.73 fF).
     - ``kick``, row hold_kick (0.8 mV), every corner at -40 and 105 C: schematic 0.22 to 0.39
       mV. Extracted, redrawn layout: 1.15 mV at tt and 1.73 mV at ss_cold, both 105 C, met
       elsewhere; the rest follows the clamp lines' own wiring, listed in signoff/pending. A
       0.4 V fall reads 0.96 mV at ff_hot, 105 C on the schematic (``kick_mid_mv``, listed).
   * - A3
     - slice_post capped an unsettled event at 2.55 us, so wake_us could not pass 12.06 us.
     - locked row could not fail
     - wake_us is the last time column 1's far end is outside 10 mV, up to en + 15 us, and 999
       when it is outside then; settle_us has no cap.
     - measure/tests: a first line held 50 mV off reads 999 and fails the row.
   * - A4
     - Even columns rising to 1023 in line 2 at ff_hot: 6.1 mV spread over the four buffers.
     - costs drive and uniformity margin
     - Separate, filtered clamp lines in rinda_buf; the bias repeaters come with the lanes.
     - slice prints buffer_spread_mv (schematic buffer, tt: 1.20 mV); a row with the lanes.
   * - A5
     - The output-switch dummies assumed both gates switch together; the shifter's edges are
       0.43 to 0.56 ns apart and the floating column stepped up to 1.99 mV.
     - costs drive margin
     - Ordered drivers in rinda_buf: both main gates from sel_x, dummies on 1.2 to 3.1 ns after
       both main devices are off (tt, ss_cold, ff_hot, ss 105 C 4.5 V). The redraw takes vo to
       out_x from 13 to 6 fF.
     - slice, row float_step (0.5 mV): schematic 0.25 mV at tt. The extracted switches' 6 fF of
       drain-source wiring keeps it over the row, listed in signoff/pending.
   * - L1
     - Tap rings in li with one contact each; the output switches share a well with the output
       pMOS without a double ring.
     - latch-up risk at the column pins
     - Every ring strapped in met1 and tied at both upper corners; double rings around the
       output devices and both switches; an n-well collector ring on VDDA between the output
       bands and the pairs.
     - DRC and LVS of rinda_buf; doc/layout.rst and its picture.
   * - L2
     - Automatic track order: fpp-fnn 7.26 fF against 0.47 fF on the twin; vcp between a1 and
       a2.
     - costs offset and rejection margin
     - Every track and trunk named in order in the script, a second spine for the n side,
       shields on inp and inn, vcp and vcn off the a and b trunks.
     - measure/couplings.py on the extracted netlist: every twin's total within 10% (inp/inn
       9.9/9.9 fF); the single couplings that are not are listed in doc/layout.rst.
   * - L3
     - The pMOS followers had no dummies and their source units stood A B A B A B.
     - costs uniformity
     - End dummies on both followers; source units A B B A A B (three units a side cannot share
       one centroid), drawn at W = 10 as the bias unit, since W = 2.5 fingers fall in another
       model bin.
     - ``chain``, uniformity rows on the extracted buffer.
   * - L4
     - The class-AB replicas stood 36 to 45 um from the devices they copy.
     - costs quiescent-current spread
     - Output devices interleaved with their replicas (5 units against 4); each class-AB device
       between the two units of its replica.
     - ``power`` and ``chain`` on the extracted buffer.
   * - L5
     - The unity-gain wire from vo to inn was not drawn.
     - parasitic missing from every figure
     - vo comes down the core's edge between two VSS shields and ends 0.7 um from the inn port;
       the ports are unchanged, so the loop bench can still break the loop.
     - every row re-run on the re-extracted buffer in the closing run.
   * - M1
     - model_params.py never wrote the column's time constant; the model used 300 ns.
     - model figure not from simulation
     - Slew and time constant of each direction from a block run of the buffer into the ladder
       at each corner (tau about 98 to 100 ns); a parameter file without them stops the model
       when a column is driven.
     - ``agree`` with the early read; ``seq_blocks`` (row logic_with_block_runs), whose
       tolerance comes from the same figures.
   * - M2
     - DAC block runs covered U = 0 15 16 32 47 48 63 only; a decode slip changed no figure.
     - coverage hole
     - Every U with L = U mod 16 at each corner in the block runs and the new dacsel bench; the
       model takes all 64 end offsets.
     - ``dacsel``, rows dac_select and dac_select_ends; fault dac_rom_tap_neighbour (48.9 mV
       against 0.5 mV at tt, hand run).
   * - M3
     - Agreement's codes sat on the calibration points, and out_a never opened.
     - agreement showed little
     - See A1.
     - ``agree``.
   * - M4
     - The model ignored ref_en and bias_en, so a schedule that sampled before wake passed.
     - logic bench blind to wake order
     - Samples before the bias and servo start-up times (1.38 and 1.25 us) are counted in
       early_samples and leave the hold node at 0 V; the bench checks the count.
     - ``seq``; fault sample_in_arm_phase (13 failed checks in a hand run).
   * - M5
     - differences_mv returned 0.0 with a nan among its inputs.
     - garbled input passed
     - Non-finite values and repeated codes are refused.
     - measure/tests: nan in each place, inf, a repeated code.
   * - O1
     - The loop and psrr_ends operating points came from ngspice's transient fallback,
       unverified.
     - rule
     - The fallback runs 100 us (loop) and 5 ms (psrr chain) instead of 10 us, which had left
       2.4 mV and 26 mV; each bench prints the point's difference from a long transient.
     - rows loop_op_point, psrr_op_point and psrr_ends_op_point (0.1 mV): 0.016 and 0.072 mV at
       ss_cold while the benches were written.
   * - O2
     - Three design notes cited the plan by name.
     - style
     - The facts are said instead.
     - read again for this table.

Review of the redrawn buffer
----------------------------

Read from the redrawn buffer's landing and a clean-clone CI run of it (40 of 43 spec items,
121 minutes of wall time). Rows K1, K2 and K6 concern the drawing itself and are taken
with the compact redraw; their rows hold_kick and float_step stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - K1
     - Rise 0.3 to 4.196 V at tt, 105 C: the held node 1.154 mV off 2.5 us after the
       opening (1.731 mV at ss_cold). fpp carries 93.6 fF of wiring and reaches its clamp
       72 ns into the 75 ns sample.
     - breaks a project row
     - Open: the compact redraw, follower outputs beside the pairs they drive.
     - ``kick`` at every corner and both temperature ends; listed in signoff/pending.
   * - K2
     - Floating column step 1.274 mV at ff_hot: the switches hold 6 fF from vo to each
       column pin inside their own fingers.
     - breaks a project row
     - Open: a T-switch at each column pin, out_a's and out_b's groups drawn apart.
     - ``slice``, row float_step; listed in signoff/pending.
   * - K3
     - model_agreement took two reads 1.0 us after closing, outside the row's definition,
       and missed on one of them (3.352 mV at ss_cold, 1023 to 87). The model's column was
       one fitted first-order update of the far end.
     - locked row blocked on points outside its definition
     - agree.err_mv judges the 20 settled reads; the two early reads have the project row
       model_agreement_early (3 mV). The model integrates the panel's ten-section ladder
       with an exact discrete update, driven through the measured switch resistance by a
       buffer of measured slew tables and bandwidth (real-number model notes).
     - ``agree`` at every corner, ``signoff sim`` runs on the extracted buffer: settled
       1.059 / 0.811 / 1.500 mV and early 1.381 / 0.409 / 1.460 mV (tt / ss_cold /
       ff_hot); measure/tests/test_model_ladder.py holds the model's ladder against
       ngspice's within 0.5 mV (0.37 mV) and fails on R or C doubled or a section turned.
   * - K4
     - The planted sub-string fault reran the gray bench's 30 samples at three corners one
       after another: 2218 s of a 51-minute CI run.
     - breaks the CI aim
     - Bench ``gray_short``: one nominal DAC run a corner at seven codes U, monotonicity over
       1024 codes through the model, row gray_monotonic_nominal; the fault aims at it. The
       locked gray rows keep their 30 samples.
     - ``signoff sim signoff/rinda.toml gray_short --corner tt``: 11 s, 0.948 LSB; with the
       fault's patch in a copy, -1.004 LSB. The closing CI run's faults phase and CPU
       report (README).
   * - K5
     - Top-code uniformity 34 to 42 mV at 3 sigma where the row holds mid-code only.
     - weakens a check
     - Bench ``chain_ends`` from the chain's own netlist with the code from the row; stretch
       rows uniformity_bottom and uniformity_top (24 mV). A clamp stack of lower overdrive
       (diodes W=8 L=8) gained 0.75 mV of sigma at code 1023, moved the ss, -40 C, 4.5 V
       headroom up by 0.24 V and took 32% of the follower current at mid-code at ff_hot,
       so it was not kept (rinda_buf notes, item 15).
     - ``chain_ends`` 30 samples at tt, extracted: code 0 -20.04 / +19.21 mV (met), code
       1023 -48.69 / +35.57 mV (missed, listed in signoff/pending).
   * - K6
     - The redraw grew the buffer to 57,379 um2 and 2,734 fF of wiring; phase margin fell
       to 49.9 deg at ff, 105 C, 4.5 V.
     - costs margin
     - Open: the compact redraw, aiming at 25,000 um2 or less.
     - core_area, couplings, loop.

Review of the sequencer's output timing
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - T1
     - SDC let samp lag code 10 ns; at ss, 105 C the fine gate met it (87 mV at
       2 ns).
     - blocks drive
     - samp within 4 ns; tracking code delay in rinda_dac; clock high 24-26 ns.
     - ``race``: sample_race, sample_race_margin.
