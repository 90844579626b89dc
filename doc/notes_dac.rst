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
     - opens 19-20 ns after the main gate
   * - Fine-gate dummies
     - nMOS W 0.8, pMOS W 1.6
     - three long-L stages after the fine gate
   * - Filtered rail vf
     - 4 x res_high_po w 0.35 l 430 (1.6 Mohm), 10 pF, bypass pMOS W 4
     - corner about 10 kHz, refreshed at each sample

Every pMOS well in the block is on VREFH. The pull-ups of every gate that stays high while
the node is held run from vf, so VDDA reaches the floating node about ten times weaker at
100 kHz.

When samp falls the gate opens in a fixed order. Both main devices turn off within one
stage, and their charge drains back into the DAC through the still-closed fine gate. The
main-gate dummies turn on and take back most of the main gate's charge on the hold side.
The fine gate turns off about 20 ns later, behind an RC delay of about 120 kohm and 0.2 pF,
and its dummies turn on last. Hand runs of the dacstep deck (code 0 for the nMOS side, 1023
for the pMOS side, edges taken where each device crosses its threshold against the held
voltage) gave:

=========================  ====================  ====================
edge, after samp falls     ss, 105 C, 4.5 V      ff, -40 C, 5.5 V
=========================  ====================  ====================
main gate off to dummy on  6.85 ns n, 6.21 ns p  2.93 ns n, 2.55 ns p
fine nMOS off              23.5 ns               15.7 ns
fine gate off to dummy on  1.78 ns n, 1.69 ns p  0.72 ns n, 0.77 ns p
next code at dac_out       25 ns                 25 ns
=========================  ====================  ====================

Note that the fine dummies turn on 0.72-0.77 ns after their device at ff, -40 C, 5.5 V
(0.86-0.98 ns between 50% points), short of 1 ns. They were not changed.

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

Pedestal from a resistive source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim CONFIG shped --corner C`` (bench/shped.sp) feeds one gate through 2 kohm, with
the three other gates held on its input, at codes 0 256 512 768 1023 and at 1.2 to 1.6 V, at
VDDA 4.5 and 5.5 V. Worst pedestal in mV:

==============  ======  ======  ======  ======  =====  =========
corner, VDDA    c0      c256    c512    c768    c1023  1.2-1.6 V
==============  ======  ======  ======  ======  =====  =========
tt, 4.5 V       -1.126  -0.863  -0.622  0.497   1.138  -0.884
tt, 5.5 V       -0.768  -0.853  -0.534  0.159   1.662  -0.885
ss_cold, 4.5 V  -1.264  -1.016  -0.633  -0.166  1.664  -1.046
ss_cold, 5.5 V  -1.125  -0.997  -0.782  -0.068  1.631  -1.045
ff_hot, 4.5 V   -0.882  -0.814  -0.730  -0.032  1.035  -0.836
ff_hot, 5.5 V   -0.855  -1.047  -0.828  0.260   0.686  -1.071
==============  ======  ======  ======  ======  =====  =========

The last column is the largest magnitude over 1.2-1.6 V. No figure there reaches 1.1 mV,
and no step appears where the two devices hand over. At code 1023 the resistor-fed gate misses 1.5 mV, so the row
sh_pedestal_inputs is not met. The cause is the fine gate's own charge split, since with
a plain resistor more of the fine pMOS's channel charge goes to the hold side as the source
resistance rises (tt, 4.5 V, before the last chain change: 1.28 / 1.87 / 2.37 mV at 1 / 2 /
4 kohm). Without the main-gate dummies the same bench read 1.93 mV at ff_hot, 5.5 V, so
they did not cause it. A stronger fine-gate driver (W 4/8 after a W 2/4 stage) took code
1023 to 1.47 mV but moved codes 256-512 to -1.3 mV, and a fine pMOS dummy of W 1.8 moved
every code down by 0.7 to 2 mV. Neither was kept. The real DAC's output, although about
2.5 kohm at code 1023 up to 100 MHz, gives -0.06 to 1.16 mV at that code in the dacstep runs.

Hold-node leakage
~~~~~~~~~~~~~~~~~

The main-gate dummies add junction and channel area on the hold node. In the psrr bench at
ff_hot the node's operating point moved from -11.4 to -19.0 mV off 2.25 V against its
1 Gohm tie (hand runs with the two versions of rinda_sh), so about 19 pA now leaks at
105 C, and psrr_tie_delta_db reads 0.25 dB. That is a droop of about 0.2 mV over a 5.45 us
line. The rejection row is met (psrr_db 59.7 / 60.1 / 60.4 dB at tt / ss_cold / ff_hot).

rinda_ls and rinda_bias
-----------------------

The level shifter is cross-coupled with no static current. Its 1.8 V input inverter has
L 0.5 to keep leakage under a nA at ff, 105 C, the W 8 pull-downs overpower the W 1 L 1
loads with only VDDD on their gates, and VDDA output inverters (W 2/4) keep the load off the
latch.

The bias is a threshold-referenced loop, I = Vgs(MA)/RS, with MA five W 4 L 2 units and RS
about 200 kohm. Its lines are vbn, the gate of a W 4 L 2 nMOS diode carrying 5 uA, and vbp,
the gate of a W 10 L 2 pMOS diode carrying 5 uA from VDDA. Users mirror them with the same L
and repeated unit instances. A weak inverter on vbn (two L 20 pull-ups, about 0.1 uA) pulls
vbp down until vbn passes a threshold. With en low, vbn, MA's gate and drain and the
start-up node are clamped to VSS and vbp to VDDA.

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
13. **Resistor-fed pedestal at code 1023.** See Pedestal from a resistive source. Not
    fixed.

Runs
----

Every run is ``signoff sim`` of the project's configuration with this block's rows added,
at the corner named, on the schematic of these blocks. The buffer in the slice and chain
runs is the drawn one, extracted. The two slice runs differ only in rinda_sh. Both miss the
drive row at the slow-hot crossing on column 8's rise to code 1023 (line 2), the same event
as failure 9, so the miss does not come from the main-gate dummies.

========================================  =================================================================
run                                       figures
========================================  =================================================================
dacstep, three corners, -40 and 105 C     Sample pedestal table
dacdc, three corners                      DC error table
servo, three corners                      Servo loops table
ramp_asleep, three corners                VDDA ramp table
shped, three corners, VDDA 4.5 and 5.5 V  Pedestal from a resistive source table
psrr, three corners                       psrr_db 59.7 / 60.1 / 60.4 dB, hold_op_dev_mv -1.8 / -1.8 / -19.0
startup, tt                               t_start_us 0.44, ramp_fwd_mv 0.0001, ramp_vdda_sink_ua 0.36
bias and lsdelay, tt                      ibn_ua 4.92, ibp_ua 4.90, ls_delay_ns 1.03
chain, tt, 4 samples                      mid_dev_mv -7.6 to +4.7, 3 sigma -16.3 to +14.4
slice, ss_cold at 105 C                   drive 16.7 mV, settle 2.55 us, function 3.1 mV, wake 10.6 us
slice, same, first rinda_sh (hand run)    drive 18.2 mV, settle 2.55 us, function 4.3 mV, wake 10.6 us
========================================  =================================================================

Open points
-----------

- sh_pedestal_inputs misses at code 1023 with a 2 kohm source (up to 1.66 mV).
- The fine-gate dummies turn on 0.72-0.77 ns after their device at ff, -40 C, 5.5 V.
- Mid-scale residue at 63 ns at ss, 105 C, 4.5 V (16->512 0.63 mV, 256->768 0.18 mV, before
  the servo tails went to 10 uA). The dac_residue row (256<->768 and full scale) is met.
- The vbn line reads 6.49 uA at ss, -40 C, VDDA 5.5 V against 6.25 uA (see Crossings of
  the ranges).
- The gray bench has not been run, and chain only with 4 samples at tt.
- The slice misses drive at ss, 105 C (16.7 mV, column 8 at code 1023).
