rinda_buf: design notes (first cut)
===================================

The block is ``analog/rinda_buf.spice``; its stability bench is ``bench/loop.sp``.
Topology and sizes are in the netlist's comments. This page keeps each design failure
met on the way, with its cause and fix, and what was run. All figures are from the
schematic (no layout yet), without mismatch unless said.

Topology in one paragraph
-------------------------

Each input (inp, inn) drives a pMOS follower (up about 1.2 V) and an nMOS follower (down
about 1.3 V); the pMOS followers feed the nMOS pair and the nMOS followers the pMOS pair
(RINDA architecture, "Why source followers"). The pairs (10 uA tails) fold into a
cascoded summing circuit whose right branch holds the floating class-AB control (nMOS
and pMOS between the output-device gates, biased by replica diode stacks); the left
branch holds a matching floating source and is the bottom mirror's input. Miller
compensation: 0.6 pF of cap_mim_m3_1 from vo to each output gate, each through about
4.9 kohm of res_high_po. Two transmission-gate output switches (nMOS W=20, pMOS W=40,
L=0.5) with half-size dummies on the column side. Every current is a repeated unit mirror
of vbn or vbp; en low clamps the cascode and class-AB lines, the mirror gate and both
output gates to their off rails (vbn, vbp are already off in rinda_bias). 61 MOSFETs,
2 MIM capacitors, 2 poly resistors.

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
   hold node: half of rinda_sh's 1% budget (RINDA architecture, Budgets: Rejection).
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

What was run (final netlist)
----------------------------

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
- The dummies' benefit assumes sel_x and sel_xb switch together: with sel_ab 5 ns late
  the code-1023 pedestal is back at 2.1 mV. The level shifter's real skew (up to
  10 ns) decides it; ordered drivers as in rinda_sh would fix it at the cost of a few
  devices.
- Not run: the 37 us slice with four copies (estimate from 2.5 s CPU per 13 us of one
  buffer: well under a minute of buffer share), wake-up from en.
