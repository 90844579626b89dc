rinda_dac: design notes (first cut)
===================================

What it is (``analog/rinda_dac.spice``, 476 MOSFETs, 64 + 16 + 256 res_high_po, three
cap_mim_m3_1 per servo side). References: RINDA architecture, Blocks and ports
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
- The VH-end source and its cascode have their n-wells on VDDA (they are fed from VDDA);
  during a VDDA ramp with the references held, the VH selector can tie their drain to
  VREFH above VDDA (design review R8). Not run (the startup bench is the lead's); a fix is
  a well on max(VDDA, VREFH) or holding the VH selector open until VDDA is up.
- The servo loops' stability is shown only by the transients above (no ringing seen in
  the full-scale steps); a loop bench (.ac with a probe) is not written.
- Mismatch (gray, chain) not run on this block yet.
- dacstep pedestal_mv 2.1 mV at code 768 (tt, ss_cold, ff_hot), above the 1.5 mV budget
  of the sample gate; to be split between rinda_sh and the DAC's output resistance.
- The sleep figures of bench/dacdc.sp come from a DC operating point (the DAC holds no
  state); the bias runs from its own VDDA copy in that bench (see the report on
  rinda_bias's sleep state).
