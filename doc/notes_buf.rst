rinda_buf: design notes (first cut)
===================================

The block is ``analog/rinda_buf.spice``; its stability bench is ``bench/loop.sp``.
Topology and sizes are in the netlist's comments. This page keeps each design failure
met on the way, with its cause and fix, and what was run. All figures are from the
schematic (no layout yet), without mismatch unless said.

Topology in one paragraph
-------------------------

Each input (inp, inn) drives a pMOS follower (up about 1.2 V) and an nMOS follower (down
about 1.3 V); the pMOS followers feed the nMOS pair and the nMOS followers the pMOS pair.
A follower carries a constant current, so its gate charge depends only on the held
voltage and not on how the pair rebalances while the buffer slews. The pairs (10 uA tails) fold into a
cascoded summing circuit whose right branch holds the floating class-AB control (nMOS
and pMOS between the output-device gates, biased by replica diode stacks); the left
branch holds a matching floating source and is the bottom mirror's input. Miller
compensation: 0.6 pF of cap_mim_m3_1 from vo to each output gate, each through about
4.9 kohm of res_high_po. Two transmission-gate output switches (nMOS W=20, pMOS W=40,
L=0.5) with half-size dummies on the column side. Each switch has its own drivers on
VDDA: both main gates come from sel_a (or sel_b) through matched inverter paths, and the
dummies turn on through a long-L stage 1.2 to 3.1 ns after both main devices are off.
Each pMOS follower's source has a clamp whose gate line (vclp, vcln) comes from its own
diode stack on a filtered copy of vbp, and each folding node fb1, fb2 has a small pMOS
clamp to VSS. Every current is a repeated unit mirror of vbn or vbp; en low clamps the
cascode, class-AB and clamp lines, the mirror gate and both output gates to their off
rails (vbn, vbp are already off in rinda_bias). 95 MOSFETs, 2 MIM capacitors, 3 poly
resistors.

Design failures, causes and fixes
---------------------------------

1. **Output quiescent current 2.7 x its design value (54 uA instead of 20 uA, tt).**
   Cause: the replica diodes of the output devices carried a different current density
   from the output devices (the class-AB devices carry about half the branch current,
   and Vds of the output devices is far from the replicas'). Fix: replica W/L ratio
   1 : 1.25 (XNR1 W=32, XPR1 W=80 against output W=40 / W=100); 20 uA at tt.
2. **Buffer current over 90 uA at tt (about 96 uA).** Cause: each cascode line had a
   full 5 uA unit. Fix: each cascode line is fed by two unit mirrors in series (about
   2.5 uA), its diode lengthened to L=4 to keep the same voltage. Now 79 uA at tt.
3. **Hold-node coupling from VDDA through the nMOS follower (-46 dB, 0.5% of C_H).**
   Cause: the nMOS follower's drain on VDDA puts its Cgd between VDDA and the floating
   hold node: half of the 1% of C_H that the
   rejection budget allows rinda_sh.
   Fix: the nMOS follower's drain sits on the pMOS follower's source (which tracks the
   input); that node gets two source units (10 uA), of which the nMOS follower takes
   5 uA. Same current, Cgd bootstrapped; the coupling fell to -55 to -63 dB (tt,
   ss_cold, ss/105 C/4.5 V, ff/105 C/4.5 V) and -48 dB at ff_hot.
4. **Output-switch pedestal 2.5 mV (tt) to 2.9 mV (ss/105 C/4.5 V) at code 1023.**
   Cause: the pMOS of the gate alone conducts at 4.196 V; about half its channel charge
   goes to the column on opening. Fix: half-size dummies on the column side driven by
   the complements: 0.6 mV at tt, 1.0 mV at ss/105 C/4.5 V (code 1023).
5. **Falling step with the buffer slow at ss_cold (1.81 us to 10 mV).** Cause: slew
   limited by tail current over the Miller capacitance (1 pF each, about 2.7 V/us at
   ss_cold). Fix: 0.6 pF each; phase margin kept by a series resistor (item 6).
6. **Phase margin fell to 47 deg (ff, 105 C, 5.5 V, input 4.196 V) once Cc was cut and
   the followers moved.** Cause: right-half-plane zero of the Miller capacitors; the
   first series resistor (about 0.7 kohm) was below 1/gm of the output devices. Fix:
   res_high_po W=1 L=14 (about 4.9 kohm): 63 deg or more everywhere run.
7. **Offset sigma (tt, 12 fixed seeds) about 6 mV at mid-code with small followers.**
   Cause: the followers' Vt mismatch adds straight to the pairs' (nMOS follower W=8
   L=1 was 8 um2). Fix: followers W=16 L=2 (nMOS) and W=40 L=2 (pMOS): 4.9 mV.

8. **Hold node left 15 mV (ff_hot) to 31 mV (ss, 105 C, 4.5 V) high at code 1023 after
   an upward step (buffer output slewing 0.3 -> 4.196 V); slice drive row +12.8 to
   +43.6 mV at ff_hot.** Cause: after an upward input step the pMOS follower is cut off
   and its source fp* rises only on the source units' current less the nMOS follower's
   5 uA (5 uA net) into about 0.3 pF; W=40 L=2 put its whole gate-to-well capacitance
   (80 um2, the well is on the source) between fp* and the hold node, so fp* was still
   slewing when the sample ended (ff_hot: 4.82 V at the end of the sample, 5.08 V
   final) and pushed about 3 uA back through the closed gate before. The charge that
   came after the gate opened stayed on the hold node. Fix: pMOS followers W=20 L=1
   (a quarter of the area: a quarter of the coupling, less load on fp*) and three source
   units per follower (15 uA: 10 uA net to slew fp* up). Scratch bench (rinda_bias, one
   rinda_sh, one rinda_buf with out_a into the panel, dac_out through 2 kohm, 75 ns
   sample with 2 ns edges, 0.3 -> 4.196 V and back), hold - source at 2.5 us, minus the
   same bench without the buffer (the gate's own pedestal), mV, up / down:
   before tt +0.65 / +0.57, ff_hot +15.7 / -0.62, ss_cold +1.57 / -0.28,
   ss/105 C/4.5 V +31.5 / +0.22; after tt -0.09 / +0.57, ff_hot +0.28 / +0.20,
   ss_cold +0.15 / -0.16, ss/105 C/4.5 V +0.02 / -0.52. Cost: 8 uA at tt (79 -> 87 uA).
   W=20 L=1 with two units gave hold - source +0.29 mV at ff_hot but still +18.5 mV at
   ss/105 C/4.5 V; a slew helper (nMOS, gate on the input, drain VDDA, source on fp*)
   with two units gave +3.2 mV there.

9. **VDDA reached the floating hold node at the top code (-26 dB at ss, 105 C, 4.5 V).**
   Cause: with the input at 4.196 V and VDDA at 4.5 V the pMOS followers cut off, and
   their sources sat on VDDA through the source units in triode, so the followers'
   gate capacitance tied the hold node to VDDA. The rejection row judges mid-code only,
   so it did not show. Fix: a clamp pMOS in each follower's well (W=10 L=1, gate on vcl)
   takes the source current to VSS once the input passes about 2.7 V and holds fp* at
   vcl + Vsg. vcl comes from two W=1 L=2 nMOS diodes on one source unit (2.7 to 2.9 V),
   which keeps fp* at most 4.24 V at ss, -40 C, VDDA 4.5 V, where the source units still
   have 0.26 V. A first try with W=4 L=2 diodes (vcl 2.1 to 2.5 V) clamped already at
   mid-code at ff_hot. The new project row rejection_ends holds codes 0 and 1023 at
   VDDA 4.5 and 5.5 V to 34 dB.

   Runs (schematic, ``signoff sim`` of the ``psrr_ends`` bench with ``--at vdd=V --at
   code=C``), rejection in dB at code 0 / 1023: tt 47.8 / 43.5 (4.5 V), 48.6 / 45.6
   (5.5 V); ss_cold 52.2 / 44.3, 53.9 / 46.0; ff_hot 49.6 / 43.1, 50.8 / 43.6; ss_cold at
   105 C, code 1023: 38.9 (was -26 with the same 1 Gohm tie before the clamp, in the
   buffer-only deck). Mid-code ``psrr`` at tt is unchanged at 55.3 dB. Loop phase margin
   with the input at 0.3, 2.25, 3.0 and 4.196 V: at least 60.2 deg (ff_hot at 4.5 V,
   2.25 V in), 71.9 deg at 4.196 V at ss/105 C. Offset vo - inp at the operating point:
   at most 0.60 mV (ff_hot, 4.196 V). Slice at ss_cold with 105 C (``signoff sim
   signoff/rinda.toml slice --corner ss_cold --at temp=105``): drive 1.75 mV, settle
   1.30 us, function 2.65 mV, wake 10.53 us (0.96 mV, 1.28 us, 2.69 mV, 10.48 us before).

10. **Drive 16.7 mV at ss, 105 C, VDDA 4.5 V once the buffer was extracted.** The slice
    at the slow-hot crossing (``signoff sim signoff/rinda.toml slice --corner ss_cold --at
    temp=105``) read 16.7 mV on column 8 rising to code 1023, and the error grew from
    buffer 1 to buffer 4 (-0.6, +2.0, +7.6, +16.7 mV on the even columns of line 2). With
    the schematic buffer the same run read 1.75 mV. A run that saved the hold nodes, vbp,
    vbn and fpp showed the cause: while the four buffers slew, their source units' drains
    pull vbp up by up to 18 mV, the source current falls, and vcl (two nMOS diodes at high
    overdrive on one source unit) falls with it, so the clamped follower source fpp sits up
    to 100 mV low. After the gate opens vbp recovers, fpp rises, and about 8% of that rise
    reaches the floating hold node through the follower's gate and the extracted 6 fF from
    inp to fpp. Buffer 4 samples while the other three are still slewing, so it sees the
    largest disturbance. Fix: 5 pF of MIM on vbp (to VDDA) and on vbn (to VSS) in
    rinda_bias. The same crossing then reads drive 6.90 mV (worst now column 2 falling to
    code 0 in line 3, -6.9 mV; column 8 rising +1.65 mV), settle 1.23 us, function
    3.91 mV, wake 10.57 us. 10 pF was not taken: 5 pF already slows the bias start-up from
    0.4-0.5 us to 1.16-1.38 us (startup row, 2 us). Making vcl itself insensitive to the
    bias current (low-overdrive diodes with a decoupling capacitor) would need a change of
    the drawn buffer and is not done.

What was run (final netlist)
----------------------------

After item 8 (runs in /work/runs/buf2; scratch decks use signoff's corner header and its
.spiceinit, ``set ngbehavior=hsa``; ss/105 C/4.5 V with res/cap high as signoff's
ss_cold_temp_105 variant; "before" is the netlist of item 7, same decks):

- Hold-node bench (item 8), hold - source 2.5 us after the sample, buffer's share (mV),
  up / down: tt -0.09 / +0.57; ff_hot +0.28 / +0.20; ss_cold +0.15 / -0.16;
  ss/105 C/4.5 V +0.02 / -0.52 (before: +0.65 / +0.57; +15.7 / -0.62; +1.57 / -0.28;
  +31.5 / +0.22). The downward step still dips the hold node 11 to 25 mV while the nMOS
  follower's source slews down on its 5 uA sink, but the charge comes back. The gate's
  own share (same bench without the buffer), hold - source: -0.21 / -0.96 (tt),
  -0.15 / -0.03 (ff_hot), -0.35 / -1.42 (ss_cold), -0.31 / -0.77 (ss/105 C/4.5 V).
- loop (signoff, before -> after): pm_deg tt 63.3 -> 66.2; ss_cold 69.4 -> 73.9;
  ff_hot 60.3 -> 62.9.
- Supply current of the buffer alone (before -> after, uA): tt 78.6 -> 87.2; ff_hot
  81.7 -> 90.2; ss_cold 86.1 -> 94.6; ss/105 C/4.5 V 65.7 -> 72.4.
- Supply gain VDDA -> vo at 100 kHz, mid-code, inp held / floating (dB, after): tt
  -51.8 / -51.8; ff_hot -50.9 / -50.9; ss_cold -53.5 / -53.2; ss/105 C/4.5 V -47.8 /
  -47.7 (before, same deck: floating -51.0, -49.9, -47.1, -47.3). At code 1023,
  ss/105 C/4.5 V, floating input: -26.3 dB (before -17.1 dB; the 1 Gohm tie left the
  old netlist's input at 0.69 V, so both were run with 100 Mohm): see Open points.
- The four-event transient described below (scratch, same deck): settling to 10 mV
  unchanged within 6 ns at tt, ss_cold, ff_hot and ss/105 C/4.5 V (worst 1.32 us,
  falling with the buffer, ss/105 C/4.5 V); pedestal at code 1023 0.56 to 1.03 mV.
- chain (signoff, tt, 30 samples): uniformity 12.6 mV (mean +/- 3 sigma; 17.2 before),
  mid_dev sigma 4.17 mV.
- slice (signoff, ff_hot): drive_err_mv 0.94 (line 2 even columns -0.24 / -0.23 / -0.18
  / -0.07 mV, before +12.8 / +17.7 / +28.9 / +43.6), settle_us 1.02, func_err_mv 1.43,
  wake_us 10.3.
- slice (signoff, tt): drive_err_mv 1.38 (line 2 even columns -0.74 / -0.86 / -0.97 /
  -1.14 mV, before +0.6 .. +2.1), settle_us 1.07, func_err_mv 1.02, wake_us 10.2.

Figures of the item-7 netlist (kept for reference; older decks without hsa):

Scratch runs used signoff's corner header (fet, res and cap corners) in
/work/runs/buf; signoff runs are ``signoff sim signoff/rinda.toml loop --corner C``.

- loop (signoff): pm_deg tt 63.4 (closed 63.4, open 71.1, ugf 11.8 MHz, loop gain
  112 dB); ss_cold 64.4 (ugf 11.3 MHz); ff_hot 65.2 (ugf 18.4 MHz). Scratch crossings
  with the same deck body: ss/105 C/4.5 V 62.1 deg, ff/105 C/4.5 V 67.6, tt low
  passives 61.6, tt high passives 65.1, ss/-40 C/5.5 V 66.5; inputs 0.3 V and 4.196 V
  at ss_cold, ff_hot, ss/105 C/4.5 V and ff/105 C/4.5 V: 69.7 to 85.8 deg. CPU about
  2 s a run.
- Transient (scratch, one buffer, bias from rinda_bias, inp through 10 kohm onto 0.5 pF,
  out_a and out_b each into bench/panel.spice, 2 ns switch edges): four events: column A
  rising with the buffer, column B rising into a still buffer, column A falling with
  the buffer, column B falling into a still buffer. Settling to 10 mV at the far end
  (us): tt 0.89 / 0.55 / 1.07 / 0.64; ss_cold 1.21 / 0.55 / 1.57 / 0.63; ff_hot
  0.74 / 0.66 / 0.77 / 0.65; ss/105 C/4.5 V 0.94 / 0.63 / 1.12 / 0.62. Far-end error at
  2.5 us: <= 0.13 mV everywhere. CPU 2.5 s for 13 us.
- Pedestal on the floating column when out_a opens (far end, 3 us after opening), code
  1023 / code 0 (mV): tt +0.61 / -0.32; ss_cold +0.95 / -0.35; ff_hot -0.24 / -0.13;
  ss/105 C/4.5 V +1.03 / -0.39.
- Systematic error vo - inp, VDDA 4.5 V, at 0.3 / 2.25 / 4.2 V (mV): tt -0.03 / -0.02 /
  -0.07; ss_cold -0.01 / -0.01 / -0.04; ff/105 C -0.10 / -0.08 / -0.31.
- Switch resistance at ss/105 C/4.5 V, 0.3 to 4.2 V: 125 to 262 ohm.
- Supply current of the buffer alone (its own supply; bias excluded), mid-code, en high:
  tt 79 uA; ss_cold 47 uA; ss/105 C/4.5 V 74 uA; ff/105 C/4.5 V 190 uA; ff_hot 333 uA
  (see the note on rinda_bias below). En low, switches open: 1.3 nA at ff_hot, 0.6 nA
  at ff/105 C/4.5 V.
- Supply gain VDDA -> vo at 100 kHz (dB), inp held through 10 kohm / inp floating on
  0.5 pF with a 1 Gohm tie: tt -51.9 / -49.8; ss_cold -48.8 / -47.7; ff_hot -59.1 /
  -47.6; ss/105 C/4.5 V -49.1 / -47.8; ff/105 C/4.5 V -57.0 / -55.6.
- Pedestal with sel_ab 5 ns late against sel_a (tt): +2.1 mV at code 1023, -0.02 mV at
  code 0: the pMOS dummy turns on before its main device turns off.
- Wake (scratch, en and the bias's en rising together, column on out_a): far end within
  10 mV of inp after 0.16 / 0.79 us (tt, 0.3 / 4.196 V) and 0.29 / 1.07 us (ss_cold).
- Mismatch (scratch, tt, MC_MM_SWITCH=1, seeds 1-12, bias included): offset sigma 4.7 /
  4.9 / 10.2 mV at 0.3 / 2.25 / 4.2 V.

Open points
-----------

- At ff_hot rinda_bias gives about 12.8 uA on the vbn line and about 8.9 uA on the vbp
  line (5 uA at tt): the class-AB branch current is a difference of the two lines, so
  the output quiescent current rises to about 140 uA there. With a tracking +25% bias
  (ideal stand-in) the buffer draws about 126 uA at ff_hot.
- Offset at 4.2 V is twice that at mid-code (only the pMOS pair follows there). The
  uniformity row is judged at mid-code; the chain bench will give the real figure.
- The dummies' benefit assumed sel_x and sel_xb switch together: with sel_ab 5 ns late
  the code-1023 pedestal was back at 2.1 mV. The switches now have ordered drivers
  (item 12).
- Not run: the 37 us slice with four copies (estimate from 2.5 s CPU per 13 us of one
  buffer: well under a minute of buffer share), wake-up from en.

Held node after a full-scale step
---------------------------------

Once its sample gate opens, the hold node floats on the buffer's input, so any node
coupled to inp that has not reached its final value at that moment moves the held
voltage when it settles. The block bench ``bench/kick.sp`` measures this. One rinda_sh
fed from a source through 2 kohm drives the buffer, which drives a panel column on each
output. A twin rinda_sh on the same source drives nothing, and the held-node error is
the held voltage less the twin's, 2.5 us after both gates open. The slots of 2.65 us
follow the slice's timing (samp and the column switch close together, samp opens after
75 ns, the switch 25 ns before the next slot) with codes 1023, 1023, 0, 0, 1023, 0, 1023 on
columns a, b, a, b, a, b, a. The first slot, 1.5 us after the enables, only sets the
columns. The measured slots are a fall and a rise of the buffer onto a column held at
each end, and a still buffer pulled across the range by the column it closes onto. The
first of them comes 4.15 us after the enables, about as early as a line can come after
a wake (4.1 us). The row ``hold_kick`` holds the worst of them to 0.8 mV at every corner and both
temperature ends. A run with reltol 3e-5 and a 0.5 ns step read within 0.01 mV of the
bench's own settings (ff_hot, 105 C). A run takes about 14 s.

11. **Held node 6.7 mV (ff_hot, 105 C) to 8.8 mV (tt, 105 C) low after a full-scale fall,
    extracted buffer.** The same bench on the schematic read at most 0.58 mV on a fall
    but 2.3 mV on a rise (ff_hot, 105 C). Probing the floating node against fpp, fnp,
    fpn, fnn, tn, tp, vcl and vbp found four paths:

    - The drawn inp runs beside nets that follow vo: 0.35 fF to fnn, 0.21 fF to inn and
      0.17 fF to fpn. They fall 2.4 to 3.9 V after the gate opens, about 3.5 mV. Fix in
      the layout (inp shielded in VSS from every net that moves with vo); each 0.1 fF
      costs about 0.6 mV.
    - In a fall fb1, fb2 and the pMOS pair's tail tp went to VDDA while the pair slewed.
      tp's swing through the pair's 40 um2 gate held fnp about 20 mV above its final
      0 V when the gate opened, and the nearly cut-off nMOS follower carried that to the
      hold node (up to 1.0 mV at ss, 105 C, 4.5 V, schematic, more with the 39 fF of
      drawn wire on fnp). Fix: a small pMOS clamp on each fold node, gate and drain on
      VSS, well on its source, off below about 0.8 V.
    - Both follower-source clamps shared vcl. The inn side's clamp, rising with vo, kicked
      vcl through its well, and at the top codes the clamped fpp carried the kick through
      the cut-off follower's gate-to-well capacitance (about 8% of C_H). Fix: vclp and
      vcln, each with its own stack.
    - A slewing buffer moves vbp by about 2 mV for a microsecond. The vcl stack turns a
      change of its source current into about 0.7 V times that fraction, so vclp moved
      10 mV across the opening. Fix: the stack sources' gate is fed through 0.25 Mohm of
      res_high_po, and the sources' own gates (about 2 pF to VDDA) filter it.

Three attempts, each with ``signoff sim`` of a scratch configuration whose rinda_buf is
the schematic under test (no layout), worst over the bench's slots at ff_hot, 105 C:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Rise (mV)
     - Fall (mV)
   * - before
     - signed-off netlist
     - 2.27
     - 0.58
   * - 1
     - two sink units per nMOS follower, four source units per pMOS follower, 1 pF on vcl
     - 2.24
     - 0.75
   * - 2
     - as 1, vcl split into vclp and vcln, no capacitor
     - 1.40
     - 0.73
   * - 3
     - as 2 with the fold-node clamps, a filter on the stack sources' gate and larger
       stack devices
     - 0.64
     - 0.46
   * - kept
     - as 3 with the followers' one sink and three source units of before, the stack
       sources of item 13 and the filter of item 14
     - 0.25
     - 0.39

In attempt 1 the capacitor held a 38 mV kick from the clamps' wells for half a
microsecond, which made the rise no better. The extra follower units of attempts 1 to 3
were meant to speed fnp's fall on the drawn wire, but with the fold-node clamps they made
the schematic worse and cost 13 uA a buffer, so they were removed.

Results of the kept netlist, schematic (``bench/kick.sp`` through the scratch
configuration, ``--corner C``, both temperatures from the row), in mV. The columns
marked before are the signed-off netlist, as schematic and with its drawn buffer:

.. list-table::
   :header-rows: 1

   * - Corner
     - kick, -40 C
     - kick, 105 C
     - before, -40 C
     - before, 105 C
     - before extracted, -40 C
     - before extracted, 105 C
   * - tt
     - 0.26
     - 0.37
     - 1.14
     - 1.52
     - 3.20
     - 8.75
   * - ss_cold
     - 0.22
     - 0.32
     - 0.77
     - 1.07
     - 2.93
     - 7.26
   * - ff_hot
     - 0.29
     - 0.39
     - 0.97
     - 2.27
     - 3.39
     - 6.68

The kept netlist is not drawn yet. Its devices were added by hand to the old extraction
(old wiring, new circuit) as an estimate: 3.2 to 4.1 mV, almost all of it the inp
couplings of the first path, and 0.5 to 1.1 mV once those three couplings were moved to
VSS. The remainder there came from the old vcl wire, which ran beside fpn (5.6 fF), a2
(3.0 fF) and b1 (2.7 fF). vclp must stay on the inp side of the core, away from those
nets.

12. **Output-switch dummies turned on before their main devices were off.** rinda_ls
    raises outb 0.41 to 0.56 ns before out falls, and each switch's pMOS main device and
    nMOS dummy were driven from sel_xb. Fix: drivers on VDDA from sel_x. The pMOS gate
    gets one inverter (W 2/4, 40 um gate) and the nMOS gate two (W 1/2 then 2/4, 20 um
    gate); the one-stage path drives twice the load, so both devices turn off within
    0.13 ns. The dummies are driven from sel_xb through an L=6 inverter (W 0.42/0.84)
    and a small one, and turn on 1.2 to 3.1 ns after both main devices are off.

Driver timing (scratch deck, 50% crossings at an opening, schematic), ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - sel_ab before sel_a
     - nMOS gate after pMOS gate
     - pMOS dummy after both
     - nMOS dummy after both
   * - tt
     - 0.41
     - 0.10
     - 1.34
     - 1.86
   * - ss_cold
     - 0.42
     - 0.10
     - 1.28
     - 1.80
   * - ff_hot
     - 0.42
     - 0.12
     - 1.24
     - 1.74
   * - ss, 105 C, 4.5 V
     - 0.56
     - 0.13
     - 2.36
     - 3.08

The floating column's step was read with a scratch deck in the slice's timing (switch
closed 2.525 us, next slot 25 ns after it opens, codes 0, 1023, 1023, 0 on columns a, b,
a, b), far and near end from 5 ns before the opening to 2.45 us after. Worst step,
schematic: 0.25 / 0.21 / 0.33 / 0.23 mV at tt / ss_cold / ff_hot / ss, 105 C, 4.5 V
(before: 0.37 / 0.39 / 0.45 / 0.11 mV). The old drawn buffer read 1.94 mV (tt) and
2.00 mV (ff_hot), with the skew playing almost no part. The steps came when the buffer
swung onto the other column 25 ns after the opening, through 13.2 fF of drawn wire
between vo and out_a (12.1 fF to out_b) in the switches (0.17 mV per fF of full-scale
swing into a 35 pF column). The drawn switches must keep vo and out_x apart to about
1.5 fF for the slice's 0.5 mV row.

13. **Offset at the top code grew from 12.5 to 18.2 mV sigma once the clamp lines were
    split.** Near the top code both nMOS-pair inputs sit on their clamps, so vclp - vcln
    is an input of the pair, and each high-overdrive stack turns a mismatch of its
    source current into about 0.7 V times that fraction. Fix: stack sources W=40 L=8
    (same W/L as before, four times the area): 14.1 mV. Diodes of W=8 L=16 gained
    nothing more (13.9 mV) and slowed the lines enough to bring the held-node error back
    to 0.77 mV at ff_hot, so they stay at W=4 L=8. Runs: a scratch deck with three
    buffers at 0.3, 2.25 and 4.196 V on their columns, far end less input after 7.9 us,
    30 samples at tt; 6.8 / 4.3 / 14.1 mV sigma (7.0 / 3.4 / 12.5 mV before). The
    other devices drew the same samples in these three runs. After item 14 removed two
    devices the draws changed, and the same deck read 6.1 / 4.4 / 11.2 mV; 30 samples
    give a sigma to about 13%.
14. **First line after a wake 7.9 mV off on the held node (ss, 105 C, 4.5 V).** With the
    larger sources, the filter of 0.5 Mohm and 1 pF of MIM had a time constant of about
    1.4 us, and the clamp lines were still settling when a line came 4.65 us after the
    enables. Fix: one 0.25 Mohm segment and no MIM, so the sources' own gates are the
    filter's capacitance (about 0.5 us); the bench now starts its slots that early.

Other rows re-run on the kept netlist, schematic, through the scratch configuration:
loop phase margin 66.2 deg at tt and 62.6 deg at ff_hot (66.2 and 62.9 before); power
4.81 mW at tt (4.75 before); rejection_ends at code 1023 and 4.5 V, 42.9 dB at tt and
38.4 dB at ss_cold with 105 C (44.3 and 39.3 before); rejection_ends at code 1023 and
5.5 V, 42.7 dB at ff_hot and 45.4 dB at ss_cold; at code 0, 51.4 dB at ss_cold with
4.5 V and at tt with 5.5 V; wake_ramp 10.31 us at ss_cold; hold droop 0.48 mV at ff_hot
(0.49 mV before). Not run on the kept netlist: the
slice, chain, hold, psrr_ends at the other codes and supplies, and anything extracted.

15. **Top-code uniformity outside the 24 mV bound, and a clamp stack of lower overdrive
    tried.** At code 1023 the far end reads 14 to 15 mV sigma over 30 samples at tt, and
    mean +/- 3 sigma reaches -48.7 mV (extracted) and -46.4 mV (schematic). Near the top
    both nMOS-pair inputs sit on their clamps, so the pair no longer follows the input
    and its offset, the clamp pMOS's Vsg mismatch and vclp - vcln all reach the output
    through the pMOS pair alone. Each of the two drawn stacks (two nMOS diodes W=4 L=8 on
    a W=40 L=8 source) moves by 0.46 V times a relative change of its current at tt
    (0.52 V at ff_hot), so the trial stack doubles the diodes' W/L (W=8 L=8) to lower
    their overdrive and doubles their area. It was simulated from a copy of the buffer,
    schematic only, with every other device on the same mismatch draw. The drawn buffer
    is unchanged.

    Any stack of two nMOS diodes that sits at the drawn 2.75 V carries about 0.75 V of
    overdrive, because the diodes' threshold voltages (the upper one with body effect)
    take only about 2.0 V even at W=32 L=4. A stack of lower overdrive therefore sits
    lower, and the clamp takes over at a lower input. Three diodes put the line at
    3.46 V (W=32 L=4) to 4.6 V (W=4 L=8) at tt, where a follower source unit keeps at
    most 0.19 V of Vds - Vdsat (below zero for W/L of 2 and less) even at 5 V, so no
    three-diode stack was run further.

    Uniformity over 30 samples at tt (``signoff sim CONFIG chain_ends --corner tt --at
    code=C`` and ``signoff sim CONFIG chain --corner tt``, schematic), mV:

    .. list-table::
       :header-rows: 1

       * - Code
         - Stack
         - Mean
         - Sigma
         - Mean - 3 sigma
         - Mean + 3 sigma
       * - 0
         - drawn
         - +2.23
         - 5.97
         - -15.67
         - +20.14
       * - 0
         - trial
         - +2.29
         - 5.92
         - -15.48
         - +20.06
       * - 512
         - drawn
         - +0.48
         - 4.40
         - -12.74
         - +13.69
       * - 512
         - trial
         - +0.50
         - 4.51
         - -13.04
         - +14.03
       * - 1023
         - drawn
         - -1.69
         - 14.91
         - -46.41
         - +43.03
       * - 1023
         - trial
         - -1.99
         - 14.16
         - -44.47
         - +40.49

    Sample by sample, the trial moved the code-1023 figure by 1.8 mV sigma (at most
    4.3 mV), and codes 0 and 512 by 0.2 mV sigma. The stacks are therefore a minor share
    of the top-code spread. By the kit's Vt mismatch of 12 mV um for the 5 V pMOS, each
    clamp pMOS (W=10 L=1) has about 3.8 mV sigma, the largest single term at the nMOS
    pair's inputs by that estimate. This trial did not change the clamp devices.

    Clamp lines in unity gain (scratch deck: rinda_bias and one rinda_buf with vo on
    inn, input swept 0.3 to 4.2 V, ``signoff sim CONFIG clampop --corner C``,
    schematic). Onset is the input at which the clamp carries half of the follower
    source's current. fpp room is VDDA - fpp at 4.196 V in, and the source-unit margin is
    Vds - Vdsat of one follower source unit there. At 4.196 V the clamp carries the whole
    current in every case:

    .. list-table::
       :header-rows: 1

       * - Corner
         - Stack
         - Onset (V)
         - vclp (V)
         - fpp room (V)
         - Source-unit margin (V)
         - Clamp share at 2.25 V
         - Line per unit current change (V)
       * - tt
         - drawn
         - 2.787
         - 2.747
         - 1.083
         - 0.893
         - 0.003%
         - 0.456
       * - tt
         - trial
         - 2.507
         - 2.468
         - 1.360
         - 1.170
         - 1.2%
         - 0.327
       * - ss_cold
         - drawn
         - 2.887
         - 2.856
         - 0.337
         - 0.176
         - 0.00001%
         - not obtained
       * - ss_cold
         - trial
         - 2.649
         - 2.617
         - 0.572
         - 0.411
         - 0.008%
         - 0.269
       * - ff_hot
         - drawn
         - 2.627
         - 2.580
         - 1.915
         - 1.701
         - 0.42%
         - 0.524
       * - ff_hot
         - trial
         - 2.312
         - 2.264
         - 2.227
         - 2.014
         - 32%
         - 0.378

    The sensitivity probe of the drawn stack at ss_cold did not reach an operating point
    with the second buffer in the deck. The trial improves the headroom at ss, -40 C,
    4.5 V by 0.24 V, but at ff_hot its clamps take 32% of the follower current at
    mid-code, which is what the first W=4 L=2 stack of item 9 did. It gains 0.75 mV of
    sigma at the top code (about 5%, within what 30 samples resolve), so it is not kept.
