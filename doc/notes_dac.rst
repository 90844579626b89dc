DAC, sample gate, level shifter and bias
========================================

The DAC (``analog/rinda_dac.spice``) is a two-stage resistor string. A 64-segment main
string from VREFL to a pMOS power-down switch at VREFH gives the coarse taps. Two 6-bit
selectors put tap U on the VL bus and tap U+1 on the VH bus (U = code[9:4]), and a
16-segment sub-string between them is tapped by a 4-bit selector onto dac_out. The
sub-string is current-fed: a cascoded pMOS source drives its VH end and a cascoded nMOS sink
its VL end, each carrying V_seg/R_b, so the selectors carry only the mismatch current and
their resistance drops out of the transfer. The source and sink are 1:4 copies of a replica
string whose ends two servo amplifiers hold at VREFH and VREFL. All figures below come from
the schematic (no layout of these blocks is drawn). In the commands, CONFIG is the
project's sign-off configuration with the servo and shped rows.

rinda_dac
---------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Part
     - Devices
     - Sized for
   * - Main string
     - 64 x res_high_po w 20 l 6.4 (125 ohm, 17 ohm of it head)
     - segment sigma about 0.25% with head and body counted
   * - VREFH switch
     - 8 x pfet W 1000 L 0.5 in parallel, wells on VREFH
     - 0.87 ohm at ss, 105 C (the model has no bin at W 7500)
   * - 6-bit selectors
     - pre-decoded in 2-bit groups, 3 devices high; nMOS W 4, pMOS W 8 (W 16 in quarter 3)
     - quarter 0 nMOS only, quarters 1 and 2 both, quarter 3 pMOS only
   * - Sub-string
     - 16 x res_high_po w 4 l 2.575 (R_b 5 kohm)
     - Thevenin about 1.25 kohm
   * - Sub-string feed
     - pMOS units W 200 L 2, cascodes W 100 L 1; nMOS units W 80 L 2, cascodes W 40 L 1
     - weak inversion, drain held 0.1-0.4 V from the rail by Sooch-type cascode biases
   * - Replica
     - 256 units equal to the sub-string's (80 kohm), four units each side
     - ratio exact over corners and temperature
   * - Servo amplifiers
     - A1 nMOS input at 4.2 V, A2 pMOS input at 0.3 V, 10 uA tails, Miller 1.9 pF each
     - phase margin and start-up, see below
   * - 4-bit selector
     - transmission gates, nMOS W 4, pMOS W 8, 2 high
     -
   * - Code delay
     - one stage a code line: res_high_po w 0.35 l 70 into cap_mim_m3_1 7 x 7, an inverter
       (W 1 / 2.5) and a driver (W 2 / 4)
     - a new code after every fine gate is off, tracking rinda_sh's delay (Sample gate
       against the next code)
   * - Bit-line drivers
     - a NAND2 (active-low line) and an inverter (active-high line) a line, on VDDA
     - an a-line drives 24 gates (about 0.25 pF) in a few ns at ss, 105 C

Every selector pMOS and the VREFH switch have their n-wells on VREFH. The VH-end output
cascode, its bias stack and the ramp devices sit in a switched well nwh = max(VDDA, VREFH).
With ref_en low the VREFH switch is open, the servo outputs are clamped to their off rails,
and the amplifier tails and cascode biases are cut.

The block is written as ``rinda_dac`` around ``rinda_dac_core``. The core brings out each
servo loop's replica end and the amplifier input that senses it (p_top and a1in, p_bot and
a2in), and ``rinda_dac`` ties each pair, so a testbench can break either loop.

DC error
~~~~~~~~

``signoff sim CONFIG dacdc --corner C`` (schematic), error against 0.3 + 3.9 C/1024 V in mV.
dc_own_err_mv is taken against the DAC's own reference pins, without the bench's 2 ohm
sources.

=======  =====  =====  =====  ======  ======  ======  ======  =========
corner   c0     c15    c16    c511    c512    c1008   c1023   own error
=======  =====  =====  =====  ======  ======  ======  ======  =========
tt       1.031  1.077  0.990  -0.067  -0.149  -1.509  -1.343  0.564
ss_cold  0.943  0.943  0.920  0.089   0.048   -1.269  -1.155  0.417
ff_hot   1.141  1.307  1.065  -0.279  -0.440  -1.838  -1.593  0.777
=======  =====  =====  =====  ======  ======  ======  ======  =========

The drive-budget terms at tt / ss_cold / ff_hot are ref_drop_mv 0.975 / 0.880 / 1.095,
sw_drop_mv 0.339 / 0.260 / 0.439, i_string_ua 487 / 440 / 547, di_ua 0.19 / 0.15 / 0.26
and sel_drop_mv -0.21 / -0.14 / -0.32. These figures are equal to those before the core was
split out. The bench no longer prints sleep currents, since an operating point is not a
valid sleep figure; the sleep row comes from the sleep transient.

Servo loops
~~~~~~~~~~~

``signoff sim CONFIG servo --corner C`` (bench/servo.sp, schematic) breaks each loop between
its replica end and the amplifier input, by Middlebrook's double injection, at code 512 with
four held sample gates on dac_out. The start-up is the time from ref_en (through its own
shifter, bias already on) until both replica ends stay within 1 mV of their final values.

=======  ========  =======  ========  ========  =======  =======  =============
corner   PM top    UGF top  PM bot.   UGF bot.  DC gain  start    offsets
=======  ========  =======  ========  ========  =======  =======  =============
tt       65.2 deg  7.0 MHz  71.9 deg  5.5 MHz   80 / 73  1.09 us  +0.96 / -2.17
ss_cold  60.7 deg  8.8 MHz  71.9 deg  6.4 MHz   79 / 78  0.94 us  +1.28 / -1.57
ff_hot   67.3 deg  6.2 MHz  72.0 deg  4.8 MHz   78 / 67  1.24 us  +1.10 / -3.41
=======  ========  =======  ========  ========  =======  =======  =============

DC gain is in dB (top / bottom) and the offsets are each replica end's distance from its
reference pin in mV. Both offsets move the sub-string current by under 0.15%. No
compensation change was needed. Every start-up falls inside the 2 us ARM phase.

VDDA ramp with the references held
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While VDDA ramps below VREFH, the selector pMOS (gates at 0, wells on VREFH) connect vh to
the string. A comparator (Mca, Mcb, one vbn unit each) drives ck high while VREFH > VDDA.
ck keeps the well switch Mws1 off and cuts the vcpo sink, ckb lets Mvg pull vcpo to nwh so
the output cascode blocks vh, Mws2 holds nwh at VREFH, and Mxc clamps xs to VDDA. Asleep,
Mck pulls ck low so nwh stays on VDDA.

With the slice asleep during the ramp (``ramp_asleep``), Mck ties nwh to VDDA once VDDA is
within about 1 V of VREFH, and the VREFH sources of Mws2 and Mcb in nwh forward-bias. The
bench prints their forward current from the devices' own junction currents (ibs):

=======  =============  ==================  ===================
corner   asleep_fwd_mv  asleep_junction_na  asleep_vdda_sink_ua
=======  =============  ==================  ===================
tt       276.6          0.0013              0.00002
ss_cold  254.0          0.0005              0.00002
ff_hot   293.6          1.26                0.00008
=======  =============  ==================  ===================

The junction current is harmless. It is at most 1.3 nA, for a few microseconds of a ramp,
which is six orders below the milliamperes that trigger latch-up, and under 300 mV the
parasitic pNp stays off. No VDDA current flows back (last column). The forward bias was
left at 294 mV rather than brought to 240 mV.

rinda_sh
--------

One sample gate and hold capacitor sits at each buffer input, and all four share dac_out.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Devices
     - Note
   * - Hold capacitor
     - cap_mim_m3_1 16 x 16 um, about 0.5 pF
     -
   * - Main gate
     - nMOS W 8, pMOS W 16, L 0.5
     - about 2 kohm at mid-rail at ss, 105 C, 4.5 V
   * - Main-gate dummies
     - nMOS W 4, pMOS W 8, source and drain on hold
     - on 2.5 ns or more after the main gate is off
   * - Fine gate
     - nMOS W 1.6, pMOS W 3.2
     - opens 15.5 to 23.3 ns after the main gate (ff, -40 C, 5.5 V to ss, 105 C, 4.5 V)
   * - Fine-gate dummies
     - nMOS W 0.8, pMOS W 1.7
     - three long-L stages after the fine gate
   * - Filtered rail vf
     - 4 x res_high_po w 0.35 l 430 (1.6 Mohm), 10 pF
     - corner about 10 kHz
   * - Rail bypass
     - pMOS W 8, gate gby from gdn through two inverters and about 120 kohm into 0.2 pF
     - on from the sample until 16 to 23 ns after the fine dummies' gate has risen

Every pMOS well in the block is on VREFH. The pull-ups of every gate that stays high while
the node is held run from vf, so VDDA reaches the floating node about ten times weaker at
100 kHz. The bypass ties vf to VDDA while the gate samples and opens, so the charge that
those pull-ups draw comes from VDDA and vf does not drift during the line (Hold droop).

When samp falls the gate opens in a fixed order. Both main devices turn off within one
stage, and their charge drains back into the DAC through the still-closed fine gate. The
main-gate dummies turn on and take back most of the main gate's charge on the hold side.
The fine gate turns off 15.5 to 23.3 ns later, behind an RC delay of about 120 kohm and 0.2 pF,
and its dummies turn on last. Hand runs of the dacstep deck (code 0 for the nMOS side, 1023
for the pMOS side, edges taken where each device crosses its threshold against the held
voltage) gave:

=========================  ====================  ====================
edge, after samp falls     ss, 105 C, 4.5 V      ff, -40 C, 5.5 V
=========================  ====================  ====================
main gate off to dummy on  6.85 ns n, 6.21 ns p  2.93 ns n, 2.55 ns p
fine nMOS off              23.5 ns               15.7 ns
fine gate off to dummy on  1.78 ns n, 1.69 ns p  0.72 ns n, 0.77 ns p
=========================  ====================  ====================

The next code moves dac_out no sooner than 2.7 ns after the fine gate is off (Sample gate
against the next code).

Note that the fine dummies turn on 0.72-0.77 ns after their device at ff, -40 C, 5.5 V
(0.86-0.98 ns between 50% points), short of 1 ns. They were not changed.

The rail bypass turns off last, well after the next code, and touches the hold node only
through vf. Hand runs of the dacstep deck with the current rinda_sh (code 1023, 50% points
of VDDA) gave:

===========================  ======================  ======================
edge, after samp falls       ss, 105 C, 4.5 V        ff, -40 C, 5.5 V
===========================  ======================  ======================
main gate off                0.22 ns n, 0.17 ns p    0.14 ns n, 0.09 ns p
main-gate dummies on         7.29 ns n, 6.76 ns p    3.19 ns n, 2.69 ns p
fine gate off                23.02 ns n, 23.26 ns p  15.56 ns n, 15.70 ns p
fine-gate dummies on         25.29 ns n, 25.16 ns p  16.56 ns n, 16.50 ns p
bypass off (gby rises)       48.4 ns                 32.5 ns
vf - VDDA, lowest            -19.4 mV                -32.2 mV
vf - VDDA at 100 ns          +0.43 mV                +2.23 mV
===========================  ======================  ======================

The fine pMOS dummy now turns on 0.80 ns after its device at ff, -40 C (50% points).

Sample gate against the next code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

samp opens on a rising edge and the next code is set on the falling edge after it, while
the fine gate stays closed for 15.5 to 23.3 ns after the main gate. The room between the
two is set by samp's lag behind the dac lines at the sequencer's pins, the clock's high
time and the code's own path into dac_out:

- the sequencer's SDC holds samp to 4 ns after either edge, and the dac lines may change
  from 0 ns after theirs; the routed block puts samp at 3.61 ns at slow and the dac lines
  at 0.82 ns at fast at the earliest (Sequencer logic, Flow);
- the datasheet gives the clock's high time as 24 to 26 ns;
- rinda_dac holds each code line back behind one stage of res_high_po into cap_mim_m3_1
  (rinda_dac_dly), the same kinds as the fine-gate delay, so the two move together over
  the passives' corners and temperature.

The race bench (``bench/race.sp``) holds code 512 on one gate and sets 1023, then 0, with
samp's opening 4 ns after its rising edge and the dac lines at the falling edge 24 ns
after that edge, every line through its own buf_2 and shifter, with the DAC, its four
gates and the extracted buffer on its two columns. It prints the far end 2.5 us after the
output switch closes (row sample_race, 10 mV), and the time from the fine gate off (the
later of its two devices at half VDDA) to dac_out leaving a band of 20 mV about its level
(row sample_race_margin, 2 ns). The band is wider than the fine gate's own kick on
dac_out (9.2 mV in a waveform at ss, 105 C) and far narrower than the code's first swing
(several hundred mV within a nanosecond). Both rows run at ss_cold, 4.5 V with high
passives, at -40 and 105 C: the fine gate turns off about as late at both ends, and the
code delay is shortest cold, so -40 C has the least margin.
``measure/tests/test_race_timing.py`` holds the bench's three edges to the SDC and the
datasheet. Runs of the race bench on the schematic of every block but the
extracted buffer (``signoff sim``, the tt cases with low and high passives through
``bench/crossings.toml``):

=============================  =======  ==========  ===========  ==========  ==========
case                           far end  margin      fine gate    code moves  fine after
                               mV       ns          off, ns      dac_out,    main, ns
                                                                 ns
=============================  =======  ==========  ===========  ==========  ==========
ss_cold (the rows, -40 C)      0.569    2.76        24.61        7.39        23.07
ss_cold at 105 C (the rows)    0.946    3.24        25.03        8.28        23.34
ss_cold at -40 C, VDDA 5.5 V   0.566    3.93        23.72        7.67        22.24
ss_cold at 105 C, VDDA 5.5 V   0.777    3.78        24.37        8.15        22.77
ff_hot at VDDA 4.5 V           1.229    7.26        17.92        5.17        16.69
ff_hot at -40 C                0.931    8.21        16.44        4.65        15.52
tt, low passives, 105 C        1.031    7.82        17.33        5.16        16.01
tt, high passives, 105 C       0.829    3.60        24.85        8.45        23.48
tt, high passives, -40 C       0.587    3.36        24.20        7.57        23.05
tt, low passives, -40 C        0.681    8.22        16.39        4.61        15.27
tt at -40 C                    0.627    5.45        20.55        6.00        19.41
ff_hot at 105 C                0.936    7.69        17.44        5.12        16.30
=============================  =======  ==========  ===========  ==========  ==========

The fine gate's time is from samp falling at the slice's pin, the code's from the code at
the pins (both ways; the earlier is given), and the margin is the smaller of the two
slots. With the shipped edges of the earlier SDC (samp 10 ns late) the same bench read
1,775 mV at ss, 105 C; with samp and the code lines leaving together and no code delay,
0.89 mV with 0.67 ns of margin. The main-gate dummies turn on 2.6 to 6.4 ns after their
devices in these runs.

Sample pedestal
~~~~~~~~~~~~~~~

The project row sample_pedestal holds the dacstep pedestal to 1.5 mV at both temperature
ends of each corner. The attempts at it follow.

First, the fine gate at 1/5 of the main gate and its delay at 19.4 ns: pedestal_mv 0.86 /
1.46 at tt (-40 / 105 C), 1.13 / 1.94 at ss_cold and 1.17 / 1.35 at ff_hot, so the slow-hot
crossing missed (1.94 mV at code 768). With the DAC replaced by an ideal copy of its own
voltage, rinda_sh's own share there was 0.22 mV. The rest was the main gate's charge,
drained through the fine gate and the DAC's output resistance (3.9 kohm at code 768 at tt,
from an .ac scratch run) for only 20 ns.

Second, half-size dummies on the main gate, each turned on after its device is off, so the
main gate's charge on the hold side is taken back at once rather than drained. This meets
the row at every corner and both ends (``signoff sim CONFIG dacstep --corner C --at
temp=-40,105``, schematic):

===================  ===========  ==========  ==========
corner, temperature  pedestal_mv  worst code  residue_mv
===================  ===========  ==========  ==========
tt, -40 C            1.157        1023        0.013
tt, 105 C            0.580        512         0.025
ss_cold, -40 C       0.879        16          0.046
ss_cold, 105 C       0.635        16          0.121
ff_hot, -40 C        1.136        256         0.027
ff_hot, 105 C        0.715        512         0.024
===================  ===========  ==========  ==========

The residue stays under 0.5 mV and the gate actions are unchanged against the next code
(the fine gate, the last to turn off, is off 23.5 ns after samp falls at ss, 105 C). A third
attempt was not needed.

The rail bypass and the W 1.7 fine pMOS dummy, added later for the hold droop, moved these
figures. The ones in the table under Hold droop (worst 0.99 mV, ff_hot, -40 C) came from the
bench before its time step was converged; the converged worst is 0.909 mV (ff_hot, -40 C,
Time step of the pedestal benches in the bench notes).

Pedestal from a resistive source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim CONFIG shped --corner C --at vdd=4.5,5.5`` (bench/shped.sp) feeds one gate
through 2 kohm, with the three other gates held on its input, at codes 0 256 512 768 1023
and at 1.2 to 1.6 V, at VDDA 4.5 and 5.5 V. Pedestal in mV with the current rinda_sh,
from the bench before its time step was converged (single codes off by up to 0.5 mV; the
converged figures are under Time step of the pedestal benches in the bench notes):

==============  ======  ======  ======  ======  =====  =========
corner, VDDA    c0      c256    c512    c768    c1023  1.2-1.6 V
==============  ======  ======  ======  ======  =====  =========
tt, 4.5 V       -1.029  -0.771  -0.670  0.147   0.232  -0.786
tt, 5.5 V       -0.387  -0.547  -0.413  -0.133  1.173  -0.545
ss_cold, 4.5 V  -1.247  -0.971  -0.759  -0.570  0.864  -1.008
ss_cold, 5.5 V  -0.983  -0.889  -0.650  -0.290  1.182  -0.925
ff_hot, 4.5 V   -0.690  -0.583  -0.765  -0.456  0.330  -0.622
ff_hot, 5.5 V   -0.454  -0.688  -0.664  0.149   0.898  -0.709
==============  ======  ======  ======  ======  =====  =========

The last column is the largest magnitude over 1.2-1.6 V, and no step appears where the two
devices hand over. The row sh_pedestal_inputs was met, with 1.25 mV at worst (ss_cold, 4.5 V,
code 0); with the converged bench it reads 1.304 mV there.

With the fine pMOS dummy at W 1.6 and the bypass gated by gmp, code 1023 read up to
1.66 mV (tt, 5.5 V) and the row was missed. The cause is the fine gate's own charge split,
since with a plain resistor more of the fine pMOS's channel charge goes to the hold side as
the source resistance rises (tt, 4.5 V, before the last chain change: 1.28 / 1.87 / 2.37 mV
at 1 / 2 / 4 kohm). Without the main-gate dummies the same bench read 1.93 mV at ff_hot,
5.5 V, so they did not cause it. A stronger fine-gate driver (W 4/8 after a W 2/4 stage)
took code 1023 to 1.47 mV but moved codes 256-512 to -1.3 mV, and was not kept. The later
bypass raised every code by about 0.45 mV (Hold droop), and the fine pMOS dummy at W 1.7
then took 0.3 to 0.5 mV off code 0 and 0.8 to 1.2 mV off code 1023. At W 1.8 code 0
reached -1.54 mV at ss_cold, 4.5 V.

Hold-node leakage
~~~~~~~~~~~~~~~~~

The main-gate dummies add junction and channel area on the hold node. In the psrr bench at
ff_hot the node's operating point moved from -11.4 to -19.0 mV off 2.25 V against its
1 Gohm tie (hand runs with the two versions of rinda_sh), so about 19 pA now leaks at
105 C, and psrr_tie_delta_db reads 0.25 dB. That is a droop of about 0.2 mV over a 5.45 us
line. The rejection row is met (psrr_db 59.4 / 59.5 / 58.1 dB at tt / ss_cold / ff_hot,
hold_op_dev_mv -1.8 / -1.8 / -19.0, with the current rinda_sh and rinda_bias).

Hold droop
~~~~~~~~~~

The project row hold_droop holds the change of a held node over one line without a sample
to 0.5 mV at both temperature ends of each corner (bench/hold.sp, four rinda_sh on the real
DAC, each into the extracted rinda_buf). Every droop figure below is ``droop_mv`` of
``signoff sim CONFIG hold --corner C --at temp=-40,105``.

With the bypass gated by gmp, the drivers that pull gates up onto vf (gmp, the main nMOS
dummies' gate, gfp and gdn) drew their charge from C_f once the bypass was off, so vf sagged
32 to 66 mV under VDDA after each sample and recovered through R_f during the line. The gates
on vf coupled a few percent of that recovery into the floating node, upwards at every code.
The droop read 0.384 / 0.235 mV at tt (-40 / 105 C), 0.272 / 0.259 at ss_cold and 0.676 /
0.530 at ff_hot, so ff_hot missed at both ends.

The fix keeps the bypass on until the opening is over. Its gate gby is gdn delayed by an
inverter, about 120 kohm into 0.2 pF and a second inverter, all on VDDA, so every edge that
draws from vf is fed from VDDA through the bypass, and the bypass's own gate takes nothing
from vf. The bypass went from W 4 to W 8 to refresh vf faster in the time left. vf now
ends the opening 0.9 to 2.6 mV above VDDA, from the bypass's own turn-off, rather than 32 to
66 mV under it.

The first attempt changed only the bypass. It met the droop row at every corner but moved
the resistor-fed pedestal up by about 0.45 mV at every code, since gmp and the nMOS
dummies' gate now end at VDDA rather than at a sagged vf. At code 1023 it rose from 1.66 to
2.22 mV. The second attempt also takes the fine pMOS dummy from W 1.6 to W 1.7, and meets
every row below. A W 1.8 dummy, tried on shped alone, overshot to -1.54 mV at code 0
(ss_cold, 4.5 V).

.. list-table:: Attempts on rinda_sh (schematic, extracted rinda_buf in hold)
   :header-rows: 1

   * - figure
     - corner
     - gmp-gated bypass
     - 1: bypass after gdn
     - 2: and fine pMOS dummy W 1.7
   * - droop_mv, -40 / 105 C
     - tt
     - 0.384 / 0.235
     - 0.214 / 0.388
     - 0.214 / 0.388
   * -
     - ss_cold
     - 0.272 / 0.259
     - 0.196 / 0.341
     - 0.196 / 0.341
   * -
     - ff_hot
     - **0.676 / 0.530**
     - 0.279 / 0.476
     - 0.279 / 0.475
   * - dacstep pedestal_mv, -40 / 105 C
     - tt
     - 1.157 / 0.580
     - 1.344 / 0.761
     - 0.622 / 0.638
   * -
     - ss_cold
     - 0.879 / 0.635
     - 0.764 / 0.679
     - 0.862 / 0.746
   * -
     - ff_hot
     - 1.136 / 0.715
     - 0.650 / 0.968
     - 0.990 / 0.498
   * - dacstep residue_mv, -40 / 105 C
     - tt
     - 0.013 / 0.025
     - 0.013 / 0.028
     - 0.014 / 0.028
   * -
     - ss_cold
     - 0.046 / 0.121
     - 0.041 / 0.099
     - 0.041 / 0.099
   * -
     - ff_hot
     - 0.027 / 0.024
     - 0.041 / 0.058
     - 0.042 / 0.051
   * - shped pedestal_mv, VDDA 4.5 / 5.5 V
     - tt
     - 1.138 / **1.662**
     - 1.214 / **2.220**
     - 1.029 / 1.173
   * -
     - ss_cold
     - **1.664** / **1.631**
     - **1.702** / **2.074**
     - 1.247 / 1.182
   * -
     - ff_hot
     - 1.035 / 1.071
     - 1.490 / **2.134**
     - 0.765 / 0.898
   * - psrr_db
     - tt / ss_cold / ff_hot
     - 59.7 / 60.1 / 60.4
     - 59.4 / 59.5 / 58.1
     - 59.4 / 59.5 / 58.1
   * - ripple_psrr_db
     - ff_hot
     - 60.5
     - 58.2
     - 58.2

Bold figures miss their rows. The dacstep and shped figures of the first column come from
the runs recorded under Sample pedestal and Pedestal from a resistive source. The first
column's droop at ff_hot was rerun for this record, and its tt and ss_cold figures come from
the same netlist run earlier. The attempts also carry the cascoded rinda_bias.

The rejection figures fell by up to 2.3 dB, and that comes from the bias change. Hand runs
of the psrr deck at ff_hot swapped one block at a time. With the cascoded rinda_bias,
psrr_db reads 58.19 dB with the gmp-gated bypass and 58.15 dB with attempt 1, and with the
first rinda_bias and attempt 1 it reads 60.38 dB. The hold node's own response to VDDA at
100 kHz is 2.649e-3 V/V with either rinda_sh.

The rejection_ends row (``signoff sim CONFIG psrr_ends --corner C --at code=0,1023 --at
vdd=4.5,5.5``) reads 49.4 / 50.0 / 43.0 / 44.5 dB at tt (code 0 at 4.5 and 5.5 V, then code
1023), 50.2 / 51.4 / 42.9 / 44.6 dB at ss_cold and 48.6 / 49.2 / 41.9 / 42.9 dB at ff_hot.

At 105 C the droop is now set by the hold node's leakage. It pulls code 1023 down and code 0
up, so the worst case is code 1023 at ff_hot, 105 C (-0.475 mV). At -40 C code 1023 still
moves -0.20 to -0.24 mV and code 0 +0.14 to +0.28 mV, towards the DAC's far code. That part
is not in vf, which stays within 0.02 mV between lines.

rinda_ls and rinda_bias
-----------------------

The level shifter is cross-coupled with no static current. Its 1.8 V input inverter has
L 0.5 to keep leakage under a nA at ff, 105 C, the W 8 pull-downs overpower the W 1 L 1
loads with only VDDD on their gates, and VDDA output inverters (W 2/4) keep the load off the
latch.

The bias is a threshold-referenced loop, I = Vgs(MA)/RS, with MA five W 4 L 2 units and RS
about 190 kohm. Its line vbp is the gate of P1, the W 10 L 2 pMOS diode that carries the loop
current from VDDA. A second pMOS diode (Pcd, W 10 L 2) between P1 and the follower MB puts
the cascode gate vcas one Vgs under vbp. The vbn line is the gate of a W 4 L 2 nMOS diode
fed by P3, a W 11 L 2 copy of P1, through the cascode Pc3 (W 11 L 2, gate on vcas). Pc3 runs
at Pcd's density, so P3's drain sits at vbp and its Vds equals P1's at any VDDA, and the vbn
line carries 1.1 times the loop current. Users mirror both lines with the same L and
repeated unit instances. A weak inverter on vbn (two L 20 pull-ups, about 0.1 uA) pulls vbp
down until vbn passes a threshold. With en low, vbn, MA's gate and drain and the start-up
node are clamped to VSS and vbp to VDDA.

``signoff sim CONFIG bias --corner C`` (bench/bias.sp, schematic) reads each line with a
unit mirror, the vbn mirror's drain at VDDA and the vbp mirror's at 0 V. The two tt rows with
low and high passives come from ``bench/crossings.toml`` (Crossings of the ranges).

======================  ======  ======  =========
corner                  ibn_ua  ibp_ua  t_bias_us
======================  ======  ======  =========
tt                      5.080   5.122   0.080
ss_cold                 5.338   5.091   0.069
ff_hot                  4.817   4.899   0.089
ss_cold at 105 C        4.191   3.902   0.107
ss_cold at VDDA 5.5 V   5.793   5.308   0.064
ff_hot at VDDA 4.5 V    4.775   4.741   0.096
tt, low passives        6.033   6.036   0.078
tt, high passives       4.420   4.485   0.083
======================  ======  ======  =========

Both lines stay inside 3.75 to 6.25 uA in every case. The start-up bench
(``signoff sim CONFIG startup --corner C``, whole slice) gives t_start_us 0.458 / 0.410 /
0.524 at tt / ss_cold / ff_hot, ramp_fwd_mv 0.0001 / 0.0001 / 0.0002 and ramp_vdda_sink_ua
0.355 / 0.541 / 0.201. Asleep at ff_hot the slice draws i_sleep_ua 0.211 (0.195 uA of it from
VDDA, ``signoff sim CONFIG sleep --corner ff_hot``).

Design failures
---------------

1. **VREFH switch as one W 7500 device.** ngspice found no model bin. Fix: eight W 1000
   devices in parallel.
2. **Plain mirror copies.** A copy moved 7-13% between 0.3 and 4.2 V of drain (ss, 105 C),
   about 1.5 uA through a 1-2 kohm selector, 2-3 mV. Fix: cascoded units, replica and
   output at the same drain voltage.
3. **Cascode bias from a plain diode.** The unit's drain sat 0.41 V below VDDA at ss,
   105 C, and a diode spreads 0.06-0.3 V over corners. Fix: a diode at the cascode's
   density over a triode device, 0.10-0.12 V at ss_cold, 0.17 V at tt, 0.2-0.4 V at 105 C.
4. **Full-scale tail of 0.2-0.34 mV at 63 ns.** The 3.9 V swing of vh kicked the output
   cascode's gate, and through a shared line the replica and both servos. Fix: separate
   bias stacks, the output stack at 10 uA with 2 pF a line. Residue 0.04 mV.
5. **Mid-scale step 4.7 mV off at 63 ns (ss, 105 C).** A pMOS alone with its well on VREFH
   passed taps near 2.25 V. Fix: quarters 1 and 2 pass nMOS and pMOS in parallel. Wider
   devices were slower, stronger line drivers changed nothing.
6. **Selector drop of 0.5 mV at code 1008, ff_hot.** The nMOS sink cascode loses 1.3% of
   its current to the substrate near 4 V of drain, and it leaves VL through the selector.
   Fix so far: quarter-3 pMOS W 16 halves that selector's resistance (0.32 mV).
7. **dac_out settled 2.1 us after ref_en.** The servos slewed their Miller capacitors on
   5 uA. Fix: 10 uA tails, start-up now 0.94-1.24 us (servo bench).
8. **VREFH fed VDDA during a VDDA ramp (2.8 mA).** The output cascode's drain vh was p+ in
   a VDDA well. Fix: the switched well nwh with its comparator, after three failed steps:
   a cross-coupled switch left nwh at 3.7 V at ss_cold, a switch gated by vcpo turned on
   0.9 V early, and the vcpo sink left on loaded nwh to 3.4 V.
9. **Slice drive error at code 1023, ff_hot.** The hold node rose 9-40 mV after its gate
   opened while the buffer's input followers slewed, and the buffer's input current lifted
   dac_out by 5 mV through the DAC's output resistance. The cause was in rinda_buf.
10. **Servo margin of 410 degrees.** The first servo bench broke each loop at the amplifier
    output. There the Miller capacitor's local loop stays closed, which is unstable on its
    own, so the return ratio had right-half-plane poles and its phase rose. Fix: the break
    is at the amplifier input.
11. **Sample pedestal 1.94 mV at ss_cold, 105 C.** See Sample pedestal. Fix: main-gate
    dummies.
12. **Main-gate dummies on 0.8 ns after their device.** With three L 3 stages they turned
    on 0.79-0.82 ns after their device at ff, -40 C, 5.5 V. Fix: the first two stages at
    L 6, 2.5-2.9 ns.
13. **Resistor-fed pedestal at code 1023.** See Pedestal from a resistive source. Fix: the
    fine pMOS dummy at W 1.7, after failure 14's fix had raised the miss to 2.22 mV.
14. **Hold droop 0.676 mV at ff_hot, -40 C.** The bypass of the filtered rail turned off with
    the main pMOS, so the gate drivers of the opening drew their charge from C_f, and vf's
    recovery through R_f during the line reached the floating node. Fix: the bypass stays
    on until 16 to 23 ns after the last of those edges (see Hold droop).
15. **vbn line 6.49 uA at ss, -40 C, VDDA 5.5 V.** P3 copied P1 with its drain at vbn, about
    1 V, against P1's at vbp, so it gained current with VDDA. The line rose 14% from 4.5 to
    5.5 V at ss, -40 C, while the vbp line rose 4.4%. Fix: the cascode Pc3, whose gate
    vcas sits one Vgs under vbp, so P3's drain follows vbp. The cascode took the line down
    by 10 to 18%, so P3 and Pc3 went to W 11 and RS to about 190 kohm to centre both lines.
16. **No wake after a VDDA ramp at ss_cold (wake_ramp 999 us, first code held 36 mV low).**
    The bypass of failure 14 is driven from VDDA and is fully off while the node is held.
    The first bypass, gated with the main pMOS from vf, had also pulled a low vf up while
    held, since its gate sat at vf. Without it, after a 10 us VDDA ramp vf recovered
    through R_f alone, and at the first slot the held gates' off level (vf) was too low at
    ss, -40 C, so the gate did not open cleanly and the hold node followed dac_out. Fix: a
    diode-connected pMOS keeper (W 1, L 0.5) from VDDA to vf, which brings vf to VDDA less
    a threshold at once and is off once the bypass has refreshed vf. wake_ramp now reads
    10.30 / 10.31 / 10.31 us at ss_cold / tt / ff_hot; hold at ff_hot 0.279 / 0.473 mV and
    dacstep pedestal at ff_hot, -40 C 0.99 mV are unchanged (``signoff sim`` of each bench).

17. **The next code reached dac_out while the fine gate was still closed.** At ss, 105 C,
    4.5 V with high passives the fine gate turned off 24.5 ns after samp fell at the slice's
    pin, and a code set half a clock after samp's opening moved dac_out 25.2 ns after it
    when both left the sequencer together, while the SDC let samp lag the dac lines by up
    to 10 ns. The race bench read 1,775 mV at the far end with that lag. Attempts: (a) a
    shorter fine-gate delay (R_d 85 um), with main-dummy chains at L 4 and the fine nMOS
    dummy at W 0.85 to hold the pedestal rows, gave 2.6 ns of margin but took hold_kick at
    ff, 105 C from 0.668 to 1.415 mV, since the buffer is less settled when the fine gate
    turns off; a 3 ns floor on the dac lines in the SDC stopped at 2.5 ns after the flow's
    50 hold buffers (a 2 ns floor was met). Not kept. (b) A code delay in rinda_dac of 100 um into 7 x 7 um
    with samp held to 4.5 ns: the residue at ss, 105 C rose to 0.646 mV against 0.5 mV. Not
    kept. Fix: samp held to 4 ns, the code delay at 70 um with its inverter's threshold
    centred (W 2.5 pMOS), and the clock's high time given as 24 to 26 ns: at ss_cold,
    margin 2.76 / 3.24 ns and far end 0.569 / 0.946 mV (-40 / 105 C), residue 0.353 mV at
    105 C (Sample gate against the next code).

Runs
----

Every run is ``signoff sim`` of the project's configuration with this block's rows added,
at the corner named, on the schematic of these blocks. Every bench that holds a rinda_buf
simulates the drawn one, extracted. Runs marked current use the present rinda_sh (bypass
after gdn, fine pMOS dummy W 1.7) and rinda_bias (cascoded vbn line), and runs marked
earlier use the versions before them. Runs marked code del also use the present rinda_dac
with its code delay (its figures are the worst of tt / ss_cold / ff_hot); the other runs use
rinda_dac without it. The two slice runs differ only in rinda_sh. Both miss
the drive row at the slow-hot crossing on column 8's rise to code 1023 (line 2), the same
event as failure 9, so the miss does not come from the main-gate dummies.

========================================  ========  ====================================================================
run                                       versions  figures
========================================  ========  ====================================================================
dacstep, three corners, -40 and 105 C     code del  residue 0.037 / 0.353 / 0.007 mV, pedestal 0.620 / 0.828 / 0.909 mV
race, ss_cold and ff_hot, both ends       code del  Sample gate against the next code table
hold, three corners, -40 and 105 C        current   Hold droop table
dacstep, three corners, -40 and 105 C     current   Hold droop table
shped, three corners, VDDA 4.5 and 5.5 V  current   Pedestal from a resistive source table
psrr, three corners                       current   psrr_db 59.4 / 59.5 / 58.1 dB
psrr_ends, three corners, twelve cases    current   psrr_db 41.9 to 51.4 dB (Hold droop)
ripple, ff_hot                            current   ripple_psrr_db 58.2 dB
bias, three corners and five crossings    current   rinda_bias table
startup, three corners                    current   t_start_us 0.458 / 0.410 / 0.524
sleep, ff_hot                             current   i_sleep_ua 0.211
dacstep, three corners, -40 and 105 C     earlier   Sample pedestal table
dacdc, three corners                      earlier   DC error table
servo, three corners                      earlier   Servo loops table
ramp_asleep, three corners                earlier   VDDA ramp table
lsdelay, tt                               earlier   ls_delay_ns 1.03
chain, tt, 4 samples                      earlier   mid_dev_mv -7.6 to +4.7, 3 sigma -16.3 to +14.4
slice, ss_cold at 105 C                   earlier   drive 16.7 mV, settle 2.55 us, function 3.1 mV, wake 10.6 us
slice, same, first rinda_sh (hand run)    earlier   drive 18.2 mV, settle 2.55 us, function 4.3 mV, wake 10.6 us
========================================  ========  ====================================================================

Open points
-----------

- The fine-gate dummies turn on 0.72-0.77 ns after their device at ff, -40 C, 5.5 V
  (threshold crossings, earlier rinda_sh), 1.00 ns n and 0.80 ns p between 50% points now.
- Mid-scale residue at 63 ns at ss, 105 C, 4.5 V (16->512 0.63 mV, 256->768 0.18 mV, before
  the servo tails went to 10 uA). The dac_residue row (256<->768 and full scale) is met.
- hold_droop is met at ff_hot, 105 C by 0.025 mV only, where the hold node's leakage pulls
  code 1023 down.
- The bias change lowered psrr_db at ff_hot from 60.4 to 58.2 dB through the buffer.
- The dacstep pedestal at ff, 105 C, VDDA 4.5 V reads 1.13 mV against 1.5 mV (Crossings of
  the ranges).
- The code delay starts each column's slew later: the slice's drive at ff_hot rose from
  2.95 to 3.48 mV on line 2, column 2 (a rise to code 1023 on a moving buffer, within 10 mV
  19 ns later), in hand runs of the slice at ff_hot with and without the delay.
- dac_residue is read where the dacstep bench moves samp and the code lines together; at the
  SDC's worst the window is shorter (signoff/pending, dac_window_skew).
