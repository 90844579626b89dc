rinda_dac: design notes (first cut)
===================================

What it is (``analog/rinda_dac.spice``, 488 MOSFETs, 64 + 16 + 256 res_high_po, three
cap_mim_m3_1 per servo side, one on the VDDA-ramp well). References: RINDA architecture, Blocks and ports
(rinda_dac) and Budgets (Drive, DAC settling, Gray levels, Power, Sleep); RINDA design
review R1, R2, R3, R6, R8, R11, R12.

- Main string: 64 x res_high_po w=20 l=6.4 (125 ohm at tt: 17 ohm head, 108 ohm body),
  tap 0 = VREFL, tap 64 behind the VREFH power-down switch: 8 x pfet W=1000 L=0.5 in
  parallel (the model's W bins stop below 7500 um), n-wells on VREFH, 7 ohm each at ss,
  105 C, Vsg 4.2 V, so 0.87 ohm; driven from ref_enb through two VDDA inverters.
- 6-bit selectors (VL = tap U, VH = tap U+1, U = code[9:4]), 3 devices high, pre-decoded
  in 2-bit groups. Quarter 0 (0.3-1.3 V) nMOS only, quarter 3 (3.2-4.2 V) pMOS only,
  quarters 1-2 nMOS and pMOS in parallel. nMOS W=4, pMOS W=8 (quarter 3 pMOS W=16), L=0.5.
  pMOS wells on VREFH.
- Sub-string: 16 x res_high_po w=4 l=2.575 (312.5 ohm, R_b = 5 kohm), current-fed: a
  cascoded pMOS source into VH's end, a cascoded nMOS sink at VL's end, each copied 1:4
  from a replica string of 256 identical units (80 kohm, 48.8 uA at tt) whose ends two
  servo OTAs (A1 nMOS-input at VREFH, A2 pMOS-input at VREFL, 10 uA tails from two vbn/vbp
  units, Miller capacitor of about 1.9 pF each) hold at VREFH and VREFL. Units pMOS W=200 L=2, nMOS
  W=80 L=2 (weak inversion); cascodes pMOS W=100 L=1, nMOS W=40 L=1; cascode gates from
  Sooch-type bias stacks (diode at the cascode's density over a triode device), separate
  ones for the replica and the output.
- 4-bit selector: transmission gates (nMOS W=4, pMOS W=8, L=0.5), 2 devices high.
- Bit-line drivers: NAND2 (active-low line) + inverter (active-high line) per one-hot
  line, from d/db at VDDA.
- ref_en low: switch open, A1/A2 outputs clamped to their off rails, OTA tails and the
  cascode-bias currents cut by series switches.
- VDDA-ramp protection (failure 8): the VH-end output cascode Mcp and its bias stack sit in
  a well nwh = max(VDDA, VREFH): Mws2 (VREFH -> nwh, gate VDDA) and Mws1 (VDDA -> nwh,
  gate ck) with 2 pF MIM to VDDA; ck from a comparator (Mca diode on VDDA, Mcb source on
  VREFH, W=20 L=2, one vbn unit each) is high while VREFH > VDDA; then Mvg pulls vcpo to
  nwh (Mcp blocks vh), Mobe2 cuts the vcpo sink, and Mxc clamps xs to VDDA.

Why servo amplifiers and not a plain mirror (second plan review, issue 4, case 2): a
mirror in series with the replica has no headroom between VREFH and VDDA = 4.5 V. With
the servos the replica's ends sit exactly on the references and only the source's and
sink's drain voltages need matching, which the cascodes do.

Why 256 replica units and a 1:4 copy: the sub-string's segments have 27% head
resistance and the head has its own corner and no temperature coefficient; a replica of
64 single 5 kohm resistors would differ in ratio by percents over corners and
temperature. Identical units keep the ratio exact; 256 (not 1024) keeps the netlist
small, at 4 x 12 uA of replica current (0.24 mW at 5 V).

Design failures met, cause and fix
----------------------------------

1. VREFH switch as one W=7500 device: ngspice stopped ("could not find a valid model
   bin"). Cause: the pfet_g5v0d10v5 bins stop below that width (nf does not help). Fix:
   8 parallel W=1000 instances.
2. Plain (uncascoded) mirror copies: 7-13% current change between 0.3 V and 4.2 V of
   drain (ss, 105 C, L=8-16, scratch run clm.sp), about 1.5 uA through a 1-2 kohm
   selector: 2-3 mV. Fix: cascoded units, replica and output at the same unit drain
   voltage.
3. First cascode bias (plain diode) put the unit's drain 0.41 V below VDDA at ss, 105 C:
   no room within 0.3 V; a wider diode gave 0.05 V (unit in triode). A plain diode in
   strong inversion against a weak-inversion cascode spreads 0.06-0.3 V over corners.
   Fix: a Sooch-type stack (diode at the cascode's current density on a triode device):
   0.10-0.12 V at ss_cold, 0.17 V at tt, 0.2-0.4 V at 105 C.
4. Full-scale step left a 0.2-0.34 mV tail at 63 ns (ss, 105 C, 4.5 V) decaying over
   100 ns. Cause: VH/VL's 3.9 V swing kicks the output cascode's gate (channel charge
   changes as it enters triode at the top); through a shared bias line this moved the
   replica and both servos, and a 5 uA diode recovers a 1 pF line slowly (slew-limited
   when the kick turns the diode off). Fix: separate bias stacks for replica and output,
   output stack at 10 uA, 2 pF MIM on each output cascode line, and cascodes kept at
   W=100/40 (W=400/200 tried: 0.74 mV tail). Residue now 0.04 mV.
5. Mid-scale 16->512 step 4.7 mV off at 63 ns (ss, 105 C, 4.5 V; time constant 10 ns).
   Cause: taps near 2.25 V through a pMOS alone whose well sits on VREFH (about 2 V of
   back bias). Fix: quarters 1 and 2 pass nMOS and pMOS in parallel. Wider selector
   devices made it worse (6/12 and 9/18 slower than 4/8: junction and gate charge grow
   faster than conductance helps); stronger line drivers changed nothing. Quarter 3 pMOS
   W=16 took 256->768 from 0.53 to 0.18 mV. Left: 16->512 at 0.63 mV (see Misses).
6. Selector drop of 0.5 mV at code 1008, ff_hot, with the source and sink matched.
   Cause: impact ionisation in the nMOS sink cascode at about 4 V of drain (0.17 uA, 1.3%
   of I_b, leaves VL through the selector to the substrate, the model's ``isub``); a
   longer cascode does not reduce it in this model. Fix so far: quarter-3 pMOS W=16 halves
   the selector resistance there (drop 0.32 mV). ``di_ua`` in bench/dacdc.sp counts it.

7. Wake: after ref_en rose, dac_out reached 1 mV of its final value only after 2.1 us (tt;
   the ARM phase is 40 T = 2 us). Cause: the servo loops slew their 1.9 pF Miller
   capacitors with a 5 uA tail while the replica's ends travel about 4 V. Fix: 10 uA
   tails (two units): 1.16 us at tt and ss_cold, 0.96 us at ff_hot (scratch enable
   transients, code 512), no ringing on p_top or gp after 1.3 us; the full-scale step
   residue is unchanged (0.04 mV at the slow-hot crossing).

8. VDDA ramp with the references held (design review R8; second plan review, case 3):
   bench/startup.sp read ramp_vdda_sink_ua = 2767 uA at tt (2897 ss_cold, 2713 ff_hot,
   before). Cause, found with an ammeter per block in a scratch copy of the bench (all of
   it in the DAC's VDDA pin): with VDDA at 0 the selector pMOS (gates at 0, wells on
   VREFH) connect vh to the string, and the output cascode Mcp's drain (vh) was p+ in a
   VDDA well: that junction fed 2.6 mA into VDDA; Mcp and Msrc's channels (gates at 0)
   another 150 uA. Fix: a well nwh = max(VDDA, VREFH) for Mcp and its bias stack, and the
   cascode held off while VDDA < VREFH. Three steps that failed on the way:
   a. Plain cross-coupled well switch (Mws1 gated by VREFH): the ramp was clean, but at
      VDDA = 4.5 V Mws1 has 0.3 V of gate drive; at ss_cold the DC operating point put nwh
      at 3.7 V (VDDA's sources in nwh forward-biased by 0.8 V) and moved dacdc's ss_cold
      codes by up to 0.3 mV.
   b. Mws1 gated by vcpo (1.2 V below VDDA in operation): it turned on at VDDA = VREFH -
      0.9 V and pulled nwh to VDDA below VREFH (Mws2's VREFH source forward-biased by
      0.84-1.02 V, a VREFH -> nwh -> VDDA path hidden under the DAC's own 440 uA).
   c. Comparator on Mws1's gate but the 10 uA vcpo sink left on during the ramp: Mvg
      loaded nwh and it fell to 3.4 V at VDDA = 3.5-4 V (0.8 V forward bias). Cutting the
      sink with an nMOS at the mirror's source degenerated it (ss_cold dacdc moved by
      0.07 mV); a pMOS in its drain path (Mobe2) does not.
   Final: comparator Mca/Mcb (W=20 L=2 pair sharing cg, one vbn unit each) gives ck,
   high while VREFH > VDDA; ck gates Mws1 and the vcpo sink (Mobe2), ckb (ck inverted on
   nwh) gates Mvg, which pulls vcpo to nwh so the cascode blocks vh; Mws2 (gate VDDA)
   holds nwh at VREFH while VDDA is low; Mck (ref_enb) pulls ck low in sleep; Mxc (gate
   VREFH, body VSS) clamps xs to VDDA while VDDA is low (xs floated 0.44 V above VDDA at
   ss_cold without it); 2 pF MIM from nwh to VDDA. Figures under Runs.
9. Whole-slice drive error at code 1023 (bench/slice.sp, line 2 even columns, worst at
   ff_hot), suspected to be dac_out creeping up: not a creep of the DAC. Scratch copy of
   signoff's ff_hot slice run (same cells, ngbehavior=hsa as signoff sets it) with
   dac_out, vh, vl, nwh and the four hold nodes saved: dac_out is 4.19460 V whenever no
   gate is closed, from 100 ns after the 0 -> 1023 step to the end of the line (flat within
   10 uV); while a gate is closed it is 4.1994-4.1998 V (+4.3-4.9 mV) and the hold node
   follows it (+0.6 mV); after the gate opens the hold node keeps rising while its
   buffer's output slews up from 0.3 V, and ends at +14.1 / +19.0 / +30.3 / +44.9 mV
   (columns 2, 4, 6, 8; the far ends read +12.8 / +17.7 / +28.9 / +43.6 mV). So about
   5 mV is the DAC's output resistance at code 1023 (a few kohm) carrying the current the
   slewing buffer input pushes back through the closed gate, and 9-40 mV arrives on the
   isolated hold node from the buffer after the gate opens. DAC alone with four rinda_sh
   (code 0 for 400 ns, then 1023 for 1 us, ff_hot, scratch, hsa): hold1 - dac_out =
   +0.85 mV at the end (the pedestal); with one rinda_buf on hold1 (its outputs on two
   panels): +14.9 mV, dac_out at the end identical in both runs (-1.592 mV from ideal);
   while hold1's gate is closed dac_out is 4.19460 V without the buffer and 4.1995 V with
   it (the +5 mV lift comes with the buffer).
   No change made to the DAC for this (the cause is outside it, see Misses).


Runs (what was run)
-------------------

Scratch decks in the run folder (not in the repository), kit models included as
signoff's run.sp does, with the DAC, rinda_bias and four rinda_sh:

Full-scale and mid-scale steps, code edges of 2 ns from ideal sources (no level shifter;
so the driver delay is inside the 63 ns, conservative), residue of sh1's hold node 63 ns
after the code edge, against its value 570 ns later:

============================  =========  =========  =========  =========  =========
corner                        0->1023    1023->0    16->512    256->768   768->256
============================  =========  =========  =========  =========  =========
tt (5.0 V, 27 C)              0.013      -0.008     0.004      0.022      -0.027
ss_cold (4.5 V, -40 C)        0.007      -0.005     -0.158     -0.029     -0.007
ff_hot (5.5 V, 105 C)         0.010      -0.006     0.025      0.018      -0.018
ss, 105 C, 4.5 V, res high    0.038      -0.025     -0.630     -0.182     0.053
============================  =========  =========  =========  =========  =========

(mV at 63 ns; run before the servo tails went to 10 uA, failure 7; 0->1023 at the
crossing and 1023->0 at ff_hot rerun after it: 0.038 and 0.003 mV.) At the crossing the late time constant of the hold node is 5.4 ns (0->1023),
6.2 ns (1023->0), 7.1 ns (256->768) and 8.3 ns (16->512), read from 45-60 ns after the
edge; the full-scale step is 0.2 mV settled after 29-41 ns. The sum of open-circuit time
constants was not computed node by node; these measured time constants stand in for it.

``signoff sim signoff/rinda.toml dacdc --corner C`` (bench/dacdc.sp, final netlist):

=========  =====  =====  =====  ======  ======  ======  ======  =========
corner     c0     c15    c16    c511    c512    c1008   c1023   dc_err_mv
=========  =====  =====  =====  ======  ======  ======  ======  =========
tt         1.031  1.077  0.990  -0.066  -0.148  -1.509  -1.343  1.509
ss_cold    0.944  0.943  0.920  0.090   0.048   -1.269  -1.155  1.269
ff_hot     1.141  1.308  1.065  -0.277  -0.439  -1.838  -1.592  1.838
=========  =====  =====  =====  ======  ======  ======  ======  =========

Drive-budget terms (tt / ss_cold / ff_hot): ref_drop_mv 0.975 / 0.880 / 1.095 (budget 1.1),
sw_drop_mv 0.339 / 0.260 / 0.439 (budget 0.55), i_string_ua 487 / 440 / 547,
di_ua 0.19 / 0.15 / 0.26 (1.6% / 1.4% / 1.9% of I_b; budget 2%), sel_drop_mv -0.21 /
-0.14 / -0.32 (budget 0.5). Sleep (ref_en low, bias off, DC operating point):
i_sleep_ref_ua 0.004 / 0.002 / 0.014 (budget 0.2), i_sleep_vdda_ua 0.001 / 0.0003 / 0.05.

Error terms: codes 0-16 carry the VREFL source drop (+ref_drop), codes 1008-1023 the
VREFH source and switch drops (-(ref_drop + sw_drop)), both budgeted separately in the
drive budget; what is left is the selector drop (sel_drop_mv) and the 4-bit path.

``signoff sim signoff/rinda.toml dacstep --corner tt`` (bench/dacstep.sp, real shifters,
buf_2 drivers, four rinda_sh): slots of 200 ns from code 0:
1023, 0, 16, 512, 256, 768, 256. At tt (final netlist): residue_mv 0.014, pedestal_mv
1.99, hold_err_mv 1.98; before the tail change: residue_mv 0.016 (DAC settled 1 ns before samp
falls, every step), pedestal_mv 1.98 (at code 768; 0.84 at 1023, 0.46 at 512, 0.65 at
256), hold_err_mv 1.98. ss_cold (before the tail change): residue_mv 0.045, pedestal_mv 2.11
(768; 0.34 at 1023, 0.50 at 512). ff_hot (same): residue_mv 0.065, pedestal_mv 2.12 (768; 2.00
at 1023, 1.18 at 256). The pedestal is sh1's (rinda_sh) with this DAC as its source; its
worst is at code 768 at all three corners, over the 1.5 mV budget; not separated here
from the DAC's share (its output resistance while the fine gate absorbs the main gate's
charge). Bench run time about 1.5-2.5 min a corner; the `at` temperatures -40/105 are
the configuration's (signoff/rinda.toml), not set here. The `meas` lines also print
to, vr, ve, he, which signoff lists as figures (harmless, untidy).

Runs after failures 8 and 9 (signoff from the project root with ``--out`` in a scratch
run folder, ``-j 1``; "before" = the same signoff run folder re-run with the previous
netlist swapped in, ngbehavior=hsa as signoff sets it):

``startup`` (bench/startup.sp): ramp_vdda_sink_ua before / after: tt 2767 / 3.50,
ss_cold 2897 / 5.42, ff_hot 2713 / 1.94 with the bench's first reading (the remainder is
the level-shifter ringing before the ramp, see Misses; from 0.6 us on the largest
current into VDDA is -2.4 to -2.6 uA, i.e. none, at all three); with the bench's
100 ns average (17:01): 0.35 / 0.54 / 0.20 uA after. ramp_fwd_mv 7e-6 / 5e-6 / 2e-5 mV (unchanged).
Scratch probes of the DAC's own junctions over 0-22 us: vh, vcpo, obm against nwh,
VDDA and VREFH against nwh, xs against VDDA: at most 77 mV forward (tt, ss_cold,
ff_hot); every other p+ node in a VDDA well at most 15 mV above VDDA over 0-16 us.
t_start_us 0.32 / 0.27 / 0.37 us.

``dacdc``: tt, ss_cold, ff_hot equal to the table above within 1.5 uV (e.g. ff_hot
1.1412 1.3071 1.065 -0.2787 -0.4402 -1.8378 -1.5927 mV; sel_drop -0.207 / -0.140 /
-0.317 mV, di_ua 0.194 / 0.155 / 0.257). The DC operating point has nwh = VDDA (4.499998
V at ss_cold).

``dacstep`` (each corner at -40 and 105 C, as signoff/rinda.toml sets): residue_mv /
pedestal_mv / hold_err_mv, before -> after: tt -40 0.011/0.859/0.852 -> same;
tt 105 0.030/1.464/1.455 -> 0.028/1.464/1.456; ss_cold -40 0.058/1.133/1.101 -> same;
ss_cold 105 0.113/1.939/1.920 -> 0.112/1.939/1.921; ff_hot -40 0.018/1.167/1.176 ->
0.017/1.167/1.176; ff_hot 105 0.058/1.350/1.292 -> 0.058/1.351/1.293. (rinda_sh changed
since the table above; both columns use the same cells.)

``slice`` ff_hot (after): drive 43.56 mV (line 2 columns 2/4/6/8: +12.78 / +17.65 /
+28.94 / +43.56 mV), function 16.24 mV, settle 2.55 us, wake 10.30 us. Line 1's odd
columns at ff_hot: +2.06 / +3.78 / +7.01 / +8.88 mV. ``slice`` tt (after): drive 2.07 mV
(line 2 columns 2/4/6/8: +0.56 / +0.60 / +0.96 / +2.07 mV), function 2.16 mV, settle
1.07 us, wake 10.19 us. No "before" slice run with the same cells was made (the DAC
change does not touch the operating point: dacdc and dacstep above are unchanged); the
earlier figures (ff_hot +22.7 ... +56.2 mV) came with earlier rinda_sh/rinda_buf.

Pedestal split (dacstep deck, scratch: the DAC's output replaced by an ideal unity
buffer of its own voltage, so rinda_sh sees a 0 ohm source), ped_s*_mv real / 0 ohm:
ss_cold 105 C: code 1023 1.175 / -0.432, 0 -0.568 / 1.621, 16 -0.650 / 1.556, 512
0.391 / 0.503, 256 -0.982 / 0.824, 768 1.939 / 0.220; tt 105 C: 1023 1.399 / -0.657,
0 -0.302 / 2.426, 16 -0.398 / 2.368, 512 0.046 / 1.034, 256 -0.943 / 1.475, 768
1.464 / 0.628. So at code 768 rinda_sh's own pedestal is 0.22-0.63 mV and the DAC's
output resistance during the fine-gate opening adds +0.84 to +1.72 mV; at codes 0-256
the DAC's share is negative (-1.8 to -2.7 mV) and rinda_sh's own is +0.8 to +2.4 mV:
with a stiff source rinda_sh alone would miss the 1.5 mV budget at codes 0 and 16.

Misses and open points
----------------------

- dc_err_mv against 0.3 + 3.9c/1024 exceeds the 1 mV of design review R1 at codes 0-16 and
  1008-1023 at every corner (1.27-1.84 mV): the bench's own 2 ohm reference sources (0.9-1.1
  mV) and the VREFH switch (0.26-0.44 mV) are in it. Those two are separate terms of the
  drive budget (1.1 and 0.55 mV); the DAC's own share (selector drop, 0.14-0.32 mV) is
  within 0.5 mV.
- Mid-scale residue at 63 ns, ss, 105 C, 4.5 V: 16->512 0.63 mV, 256->768 0.18 mV
  (project row of design review R12 asks <= 0.5 mV on 256<->768; 16->512 has no stated
  limit, 0.2 mV would need a tau of about 6.5 ns against about 8 ns now). Full-scale
  steps settle to <= 0.04 mV at every corner run.
- VDDA ramp with the references held (failure 8): fixed for the startup bench's case
  (enables high). With the enables low during the ramp (bias off) the comparator's
  units are off; Mcb still holds ck high while VDDA < VREFH - 1 V, but between VREFH - 1 V
  and VREFH Mck (on ref_enb) can pull ck low and tie nwh to VDDA below VREFH (Mws2's
  VREFH source then forward-biased by up to about 1 V; vh sits at VREFL in sleep, so the
  sub-string is not in that path). A sleep-state ramp case now runs as bench/ramp_asleep.sp
  (row asleep_forward): 275 / 253 / 294 mV at tt / ss_cold / ff_hot, under 300 mV.
- Slice drive error at code 1023 (failure 9): the hold node rises 9-40 mV after its gate
  opens while rinda_buf's input followers slew (their source nodes fpp/fnp run on 5-10
  uA and are still far from their final level when the 76 ns sample ends, so their gate
  charge moves onto the isolated 0.5 pF hold node), and the same buffer current lifts
  dac_out by about 5 mV through the DAC's output resistance while the gate is closed.
  Both were in rinda_buf (its pMOS input followers; fixed there, notes_buf.rst item 8);
  lowering the DAC's output resistance would only have taken the 5 mV part.
- ramp_vdda_sink_ua: with the bench's first reading (largest instantaneous current from
  0.1 us) it read 1.9-5.4 uA after the fix, all of it a point-to-point (trapezoidal)
  ringing of about +-3.5 uA in the level shifters' VDDA current while VDDA is still 0;
  bench/startup.sp now averages over 100 ns and reads
  0.35 / 0.54 / 0.20 uA (tt / ss_cold / ff_hot).
- The enable edges at 16 us lift the nodes between the pMOS enable switches and their
  vbp mirrors (cnx, onx, a2e) 0.26-0.32 V above VDDA for a few ns (the same before this
  change; not a VDDA-ramp effect).
- The servo loops' stability is shown only by the transients above (no ringing seen in
  the full-scale steps); a loop bench (.ac with a probe) is not written.
- Mismatch (gray, chain) not run on this block yet.
- dacstep pedestal_mv 1.94 mV at ss_cold, 105 C, code 768 (1.46 at tt, 105 C), over the
  1.5 mV budget of the sample gate; split under Runs (about 0.2-0.6 mV rinda_sh's own at
  that code, the rest the DAC's output resistance; at codes 0-16 the two have opposite
  signs and rinda_sh's own is 1.6-2.4 mV).
- The sleep figures of bench/dacdc.sp come from a DC operating point (the DAC holds no
  state); the bias runs from its own VDDA copy in that bench (see the report on
  rinda_bias's sleep state).
