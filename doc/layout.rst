rinda_buf layout
================

The drawn core is rinda_buf with its two output switches and their drivers, every device
of ``analog/rinda_buf.spice`` (100 devices: 95 MOSFETs, two cap_mim_m3_1, three
res_high_po). It is written as a klayout.db script, ``layout/rinda_buf.py``, which ``make
gds`` runs to write ``build/gds/rinda_buf.gds``. The script has its own small drawing
functions: a multi-finger 5 V MOS and its mirror image, a tap ring strapped in met1, a
poly resistor straight or in bars, a MIM capacitor, the met2 tracks and the via stacks.
Placement, the order of every channel's tracks and the order of the trunks are written
out by hand in the script, which assigns no track itself. Every device is a g5v0d10v5 one,
so a single hvi layer covers the block.

.. image:: rinda_buf_layout.png

The picture is made from the GDS by ``make layout-png`` (``layout/rinda_buf_png.py``),
with the hvi and hvntm markers hidden.

Floor plan
----------

The block is seven bands stacked from the bottom. In each band a bottom row of devices
turns its met1 strips up into a channel of horizontal met2 tracks, and a top row mirrored
above the channel brings its strips down on met3. Every row is centred between two
spines of vertical met3 trunks. A net used in more than one band runs on a trunk, the p
side's nets (fpp, fnp, vclp) and the common nets in the left spine and the n side's (fpn,
fnn, vcln) in the mirrored places of the right spine, and each of its tracks ends on its
trunk. The output vo comes down the right edge on its own column (see Unity-gain wire).

.. list-table::
   :header-rows: 1

   * - band
     - bottom row
     - top row
   * - 1
     - nMOS input followers and their sinks
     - pMOS input followers with their clamps, one n-well each
   * - 2
     - clamp-bias diodes with their enb clamps, vclp's at the left end and vcln's at the
       right
     - follower sources between the two clamp-bias sources
   * - 3
     - nMOS input pair and its tail
     - summing top sources and pMOS cascodes
   * - 4
     - pMOS input pair and its tail between the two fold-node clamps, left-branch pMOS,
       cascode bias sources
     - summing mirror, nMOS cascodes, left-branch nMOS, cascode bias diodes
   * - 5
     - output nMOS with its replica, class-AB nMOS with its replica, enb clamps
     - output pMOS with its replica, class-AB pMOS with its replica, en clamps
   * - 6
     - nMOS switch halves with their dummies, switch drivers
     - pMOS switch halves with their dummies, switch drivers
   * - 7
     - the two Miller res_high_po (W=1, L=14) and vbp's filter resistor (W=0.35,
       L=269 in ten bars)
     - the two Miller MIM capacitors (20 x 15 um)

Each folding node stays inside one band. The nMOS pair faces the top sources and pMOS
cascodes that take its drains (ft1, ft2), and the pMOS pair faces the summing mirror and
nMOS cascodes (fb1, fb2). The left branch (a1, b1) stays in bands 3 and 4, and only the
output gates a2 and b2 reach the output bands and the Miller band. The MIM bottom plates
(met3) are the Miller nodes cmp and cmn, and the met4 top plates join over the gap and
come down once to the vo track.

Rings and wells
---------------

Every group of devices stands in its own tap ring: p+ on vss around nMOS and resistors,
n+ on the well's own net inside every n-well (vdda, fpp, fpn, fb1 or fb2). Every ring is
strapped in met1 all round, with mcon along each side, and is tied to its track by met1
strips at both upper corners. Device strips leave a ring on short met2 bridges, so the
strap is never cut.

The output devices and the output switches, whose drains reach the column pins, have
double rings. Around the nMOS groups an n+ ring in an n-well on vdda stands 1 um outside
the p+ ring, and around the pMOS groups a p+ ring on vss stands 1.3 um outside the
n-well. Bands 5 and 6 are enclosed together in a collector ring, an n+ ring in an n-well on
vdda, tied at both sides to each vdda track of the two bands. It lies between the output
bands and band 4. The pMOS pair is in the bottom row of band 4, so its well is the whole
height of band 4 from the collector ring.

Matching
--------

Units of a matched pair are separate devices of equal size placed in one line as
A B B A, the second and fourth drawn as mirror images, so each side has one unit of each
hand. Units of a matched group are separated by a met1 strip on the ring's net, which
rises with the device strips, so no device strip has a strip of another matched net
beside it. Dummies have every terminal on one net (their rail, or the well's net in the
follower wells), so LVS drops them as shorted dummies.

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
     - unit
   * - input followers XNFp, XNFn, XPFp, XPFn, sinks XNSp, XNSn, clamps XCLp, XCLn
     - p side at the left, its mirror image at the right
     - W=16 L=2; W=2x10 L=1; W=4 L=2; W=10 L=1
   * - follower sources XPSp1-3, XPSn1-3
     - D A B B A A B D
     - W=10 L=2
   * - nMOS pair XN1p, XN1n
     - D A B B A D
     - W=10 L=1
   * - pMOS pair XP1p, XP1n
     - D A B B A D
     - W=2x10 L=1
   * - summing mirror XNB1, XNB2
     - D A B B A D
     - W=4 L=2
   * - summing top sources XPS1a/b, XPS2a/b
     - D A B B A D
     - W=10 L=2
   * - cascodes XPC1-2, XNC1-2
     - A B B A
     - W=5 L=1, W=2 L=1
   * - clamp-bias stacks XPCLp/n, XNCLp1-2, XNCLn1-2, XQ8, XQ9
     - vclp's at the left end of band 2, vcln's its mirror image at the right
     - W=2x20 L=8, W=4 L=8, W=1 L=0.5
   * - fold-node clamps XAC2, XAC1
     - own wells either side of the pMOS pair, mirror images
     - W=2 L=0.5
   * - output devices XNO, XPO with replicas XNR1, XPR1
     - O R O R O R O R O
     - nf=2 units, W=4 and W=10, L=0.5
   * - class-AB devices XNAB, XPAB with replicas XNR2, XPR2
     - D R A R D
     - W=2 L=1, W=5 L=1
   * - pair tails XNT1-2, XPT1-2
     - D A A D
     - unit mirror

The input followers are not drawn common-centroid. The p side (XNFp, XNSp, and XPFp with
XCLp in its own well on fpp) stands at the left of band 1 and its mirror image, the n
side, at the right, so no wire of the hold node's side comes near a net that follows vo.
Each pMOS follower has a dummy at each end of its well; its outer finger faces a dummy and
its inner finger the clamp, which has the same L.

The follower sources keep the bias unit's width (W=10), so each copy falls in the same
model bin as its reference. Three units a side cannot share one centroid in a line; the
order A B B A A B, its own mirror image with the sides exchanged, puts the two centroids
a third of a unit apart. Each output device is five units interleaved with its replica's
four, so the replica ratio (0.8) is set by the unit count, and each class-AB device stands
between the two units of its 2x replica.

Tracks and symmetry
-------------------

Every channel's tracks and both spines are listed in the script in their order. The
twins of a matched pair (ft2 and ft1, fb2 and fb1) run side by side with a vss shield on
the far side of each, so each sees the same neighbours. Bottom-row strips cross the
tracks below their own and top-row drops the tracks above, so twins side by side cross
the same tracks the same number of times, and twin tracks with their trunks on one side
share one span. In band 1 a split track carries a p net at the left and its twin at the
right (fnp and fnn, inp and inn, vclp and vcln, fpp and fpn), each a shield's width from
the next. The cascode bias lines vcp and vcn never run beside an a or b track or trunk.
a1 and a2, b1 and b2 are twins only in the folding branches, because a2 and b2 go on to
the output devices, the Miller resistors and the clamps, so their wires are not matched.
An empty place stands either side of each follower output's trunk, to keep its load low.

``measure/couplings.py`` reads an extracted netlist and sets every coupling of net X to
net Y against the coupling of twin(X) to twin(Y), and each twin's total against its
partner's. A pair agrees when the two differ by at most 10% of the larger or by at most
0.1 fF, and the pairs that do not are listed. On the extraction of this layout (``signoff
extract`` on a copy of ``signoff/rinda_buf.toml``, then ``python3 -m measure.couplings
build/extracted/rinda_buf.spice``):

.. list-table::
   :header-rows: 1

   * - twins
     - total (fF)
     - largest couplings (fF)
   * - inp / inn
     - 9.9 / 9.9
     - inp-fpp 4.51 / inn-fpn 4.51, inp-vss 4.11 / inn-vss 4.10, inp-fnp 1.20 / inn-fnn 1.20
   * - fpp / fpn
     - 93.6 / 95.3
     - fpp-vss 68.3 / fpn-vss 70.2, fpp-vdda 6.76 / fpn-vdda 6.71, fpp-vbp 5.14 / fpn-vbp 5.04
   * - fnp / fnn
     - 50.6 / 52.6
     - fnp-vss 36.4 / fnn-vss 39.4, fnp-tp 3.03 / fnn-tp 3.03, fnp-vdda 2.90 / fnn-vdda 2.68
   * - ft2 / ft1
     - 27.6 / 27.2
     - ft2-vss 8.05 / ft1-vss 7.63, ft2-vdda 6.84 / ft1-vdda 6.73, ft2-vbp 2.35 / ft1-vbp 2.30
   * - fb2 / fb1
     - 39.9 / 38.6
     - fb2-vss 20.2 / fb1-vss 19.8, fb2-tp 3.27 / fb1-tp 3.27, fb2-b1 2.74 / fb1-b2 0.28
   * - vclp / vcln
     - 39.0 / 38.6
     - vclp-vss 30.5 / vcln-vss 30.3, vclp-vbpf 3.66 / vcln-vbpf 3.60, vclp-fpp 1.78 / vcln-fpn 1.78
   * - nclp / ncln
     - 18.2 / 18.7
     - nclp-vss, ncln-vss
   * - a2 / a1
     - 122.9 / 49.7
     - a2-vss 83.1 / a1-vss 32.3, a2-vdda 16.1 / a1-vdda 3.40, a2-vo 6.24 / a1-vo 0
   * - b2 / b1
     - 105.1 / 39.3
     - b2-vss 83.7 / b1-vss 18.2, b2-a2 5.20 / b1-a1 6.92, b2-vo 3.04 / b1-vo 0

Every matched pair agrees except these: fb2-vdda 1.74 against fb1-vdda 1.32 fF,
fb2-vbp 0.30 against fb1-vbp 0.12 fF, fnp-vbp 0.29 against fnn-vbp 0.12 fF and
fnp-vcp 0.18 against fnn-vcp 0 fF (the bias lines' tracks come from the left spine and
cross only the p side's trunks and the wells on the left), fb2-b1 2.74 against fb1-b2
0.28 fF (b1 is the gate of both mirror units), and the other couplings of a2 and b2 to
the output stage, the Miller network, the clamps and the replicas, which a1 and b1 do not
reach (32 pairs with a or b in all).

Hold node and clamp lines
-------------------------

The hold node inp reaches only the left half of band 1: the gate strip of XNFp, the gate
strip of XPFp, and its track between vss shields. No net that follows vo (inn, fnn, fpn,
vcln, vo, a2, b2, tn, tp, out_a, out_b, cmp, cmn) has a track, trunk or strip in that
half, and the sum of inp's couplings to all of them is 0.004 fF (inn), against 0.73 fF
before. inp carries 9.9 fF of wiring: 4.51 fF to fpp (its own follower's source), 4.11 fF
to vss and 1.20 fF to fnp. vclp stays on the p side in the same way: it reaches only bands 1 and 2, below every
a, b and vcp track, and its couplings are 1.78 fF to fpp and 0.11 fF to fnp, with
nothing to fpn, fnn, inn, vcln, a2, b2, b1 or vo (vcln the same on the n side).

Output switches
---------------

The contacts of out_a and out_b leave each switch row on the side away from the channel,
join on a met2 bus below the double ring and come back up on met3 beside the group, so no
vo and column-pin metal run side by side outside the devices. vo-out_a is 5.98 fF and
vo-out_b 6.06 fF (13.2 and 12.1 fF before). What is left is the source and drain columns
inside the devices, about 0.1 fF for each micron of width along which a vo column faces a
column-pin column (60 um a switch), so it does not fall with other folding.

Unity-gain wire
---------------

vo comes down the right edge of the block on a met3 column, with a vss shield column
3 um away on each side, from the vo tracks of the output and Miller bands to band 1.
There it turns onto the line of inn's track and ends 0.6 um short of inn's end. The
ports stay as they were: inn is labelled at the end of its track and vo at the start of
its stub, 0.7 um apart, and the level above joins them there, so the loop bench can
still break the loop between vo and inn. Extraction now sees the whole wire except that
gap: vo carries 210 fF of wiring (136 fF before), 97 fF of it to vss, most of that along
the shielded column, and inn has 0.033 fF to vo where their ends meet.

Ports
-----

The ports are labelled on metal in the top cell, and the port order is the schematic's.

.. list-table::
   :header-rows: 1

   * - port
     - label on
     - where
   * - inp
     - met2
     - band 1, left end of its track
   * - inn, vo
     - met2
     - band 1, right end of inn's track and the start of vo's stub beside it
   * - sel_a, sel_ab, sel_b, sel_bb, out_a, out_b
     - met2
     - band 6 channel
   * - en
     - met2
     - band 5 channel
   * - vbn, vbp, vdda, vss, enb
     - met3
     - left spine

Sign-off
--------

These figures were run on this layout with the netlist of ``analog/rinda_buf.spice``
through a copy of ``signoff/rinda_buf.toml`` with its own name (``signoff run ... --only
drc,lvs,pex``, ``signoff sim ... loop``). The whole ``signoff run`` of both configurations
was not run.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation in the kit's KLayout deck and in Magic's full rules
   * - LVS
     - 100 devices and 15 ports match (Magic and netgen), dummies dropped as shorted
   * - extraction
     - capacitance only, 2734 fF of wiring, 199 devices (28 of them shorted dummies, 10
       resistor bars)
   * - area
     - 164.8 x 348.1 um, 57,379 um2 (bounding box, rinda_buf.area_um2)
   * - fault pair_unit_wrong_side
     - caught by LVS (``--only faults``)

The area is about three times the first drawing's (18,097 um2). The new devices (the
clamp-bias stacks with L=8, the switch drivers, the fold-node clamps and the filter
resistor) add one band, the split of the output into two bands inside the collector ring
adds another, and the second spine, the double rings and the shields add width.

The loop's phase margin is the worst of out_a closed into a panel column and both
switches open (bench/loop_buf.sp, the slice's loop bench with the bias block included);
the limit is 45 degrees. Extracted figures are from ``signoff sim CONFIG loop --corner
C``, schematic figures from the same with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted (deg)
     - schematic (deg)
   * - tt
     - 55.7
     - 66.2
   * - ss_cold
     - 60.5
     - 72.1
   * - ff_hot
     - 52.4
     - 62.6

At the crossings the extracted buffer gives 55.6 degrees at ss and 105 C (``--corner
ss_cold --at temp=105``) and 49.9 degrees at ff, 105 C and VDDA 4.5 V (``--corner ff_hot
--at vdd=4.5``). In runs of the loop bench at ff_hot on this extraction with the wiring
of some nets moved onto the supplies (closed and open), the follower outputs (fpp, fpn,
fnp, fnn) give back 3.6 and 5.8 degrees, the folding nodes (ft1, ft2, fb1, fb2) 3.0 and
5.1, and the left branch (a1, b1) 2.1 and 3.3.

The held-node row reads the extracted buffer through the models configuration's layout
key (the kick bench of ``signoff/rinda.toml`` run by ``signoff sim`` under another
configuration name, both temperature ends). Its limit is 0.8 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - kick_mv at -40 C (mV)
     - kick_mv at 105 C (mV)
   * - tt
     - 0.570
     - 1.154
   * - ss_cold
     - 0.362
     - 1.731
   * - ff_hot
     - 0.618
     - 0.668

The row is not met at 105 C at tt and ss_cold, where the error comes after the buffer's
rise to the top code (kick_rise_mv), with the follower clamps engaged. At tt, 105 C the
same bench reads 0.369 mV with all wiring moved onto the supplies, 0.504 mV with only the
clamp lines' (vclp and vcln) wiring moved (0.076 mV on the rise), 0.506 mV with only
their 30 fF each to vss moved (0.387 mV on the rise), and 0.375 mV with only the follower outputs' wiring
moved. The clamp lines' own capacitance is what the rise error follows; their wiring is
the clamp devices' columns and the short trunk between bands 1 and 2.

Design failures met while drawing
---------------------------------

1. **li.3 at the tap-ring corners.** Cause: the side pieces of the ring's li stopped
   0.06 um short of the corners, leaving 0.12 um to the top and bottom pieces. Fix: the
   side pieces' li runs through the corners.
2. **Every port shorted to the substrate after the first fix.** Cause: the corner
   extension was applied to all four pieces, so the top and bottom li pieces covered the
   whole ring. LVS refused it. Fix: the extension applies to the side pieces only.
3. **licon.2, contacts 0.165 um apart.** Cause: each cut of an array was rounded to the
   5 nm grid on its own, so neighbours could land 5 nm closer. Fix: the first cut is
   rounded and the others step from it by exact pitches.
4. **Phase margin about 53 degrees at ff_hot on the first floor plan (62.6 on the
   schematic).** Cause: the folding nodes went through the spine (about 30 fF each),
   and the follower wells were large. Fix: each pair faces the devices that take its
   drains, so the folding nodes stay in their band, and the follower wells were shrunk.
5. **met3.2 in the mirrored rows once the ring margins were cut.** Cause: a ring's tie
   strip came down on met3 0.23 um from the first device's strip. Fix: the rings keep
   0.45 um at their sides and close in only above and below the devices.
6. **Rings 1.7 to 3.1 kohm from their ties.** Cause: the rings were li only, so the
   device strips could cross them on met1, with one mcon tie each. Fix: every ring is
   strapped in met1 and tied at both upper corners, and the strips cross on met2 bridges.
7. **fpp beside fnn (7.26 fF against 0.47 fF on the twin), inp 17.96 against inn
   15.78 fF.** Cause: the first script appended every net the hand order did not name in
   the order it met them. Fix: every track and trunk is named in order in the script.
8. **m1.4, an mcon 0.02 um inside its met1 on W=2.5 fingers.** Cause: the mcon array
   filled the whole li column, whose ends are the met1 strip's ends. Fix: the array
   keeps 0.03 um from the ends of the column.
9. **via.1a_b and m2.2 where a top-row bridge met its pad.** Cause: a group whose outer
   ring is its topmost layer reported its height to the ring's edge, so the bridge's
   upper via landed on the drop's via. Fix: a group reports at least 1 um above its
   outer ring.
10. **m3.2 between a shield strip and the next device's drop.** Cause: the shield stood
    0.48 um from its neighbours, under the 0.66 um pitch of two met3 drops. Fix: the
    shield keeps 0.68 um to both sides.
11. **li.1 and ct.4 on a centred row.** Cause: the shift that centres a row was not on
    the 5 nm grid, so the two edges of a ring's li rounded apart. Fix: the shift is
    rounded to the grid.
12. **Phase margin 49.6 degrees at ff_hot with both switches open (70.6 on the
    schematic).** Cause: a1's trunk was drawn as long as a2's, up to the Miller band,
    beside a2 over its whole length, and the left-branch devices stood in the output
    band, so a1 and b1 carried 78 and 82 fF (a1 to a2 26 fF). Fix: the left branch
    stays in band 4, a and b trunks are not matched in length, and a shield separates a1
    from a2.
13. **vclp and vcln coupled by 33 fF.** Cause: the two clamp lines ran side by side on
    every track and trunk, which undid their separation. Fix: a shield between them,
    and now each on its own side of the block.
14. **inp 0.67 to 0.85 fF from nets that follow vo, with the input followers drawn
    common-centroid.** Cause: with A B B A units the hold node's strips and tracks
    spread over the whole band, so every n-side track or strip crossed or passed them;
    private met4 roads over a met3 shield only moved the coupling to their fringes.
    Fix: the p side at the left of band 1 and its mirror image at the right, the n side's
    trunks in a spine of their own at the right: 0.004 fF.
15. **hold_kick 1.11 mV at ff_hot, 105 C (0.39 on the schematic), 0.68 mV of it with no
    wiring at all.** Cause: the follower sources were drawn as 24 fingers of W=2.5, a
    model bin other than that of the W=10 bias unit they copy, so the followers ran at
    another current. Fix: W=10 units, as the bias unit: 0.668 mV, 0.390 mV with no
    wiring. The rise at 105 C, tt and ss_cold, is still over the row (see Sign-off).
16. **vo-out_a 14.1 fF.** Cause: the column-pin contacts of the switches rose beside the
    vo contacts through the bridges and the channel. Fix: the column pins leave the
    switch rows on the far side: 5.98 fF.
