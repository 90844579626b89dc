rinda_buf layout
================

The drawn core is rinda_buf with its two output switches, every device of
``analog/rinda_buf.spice`` (69 MOSFETs, two cap_mim_m3_1, two res_high_po). It is
written as a klayout.db script, ``layout/rinda_buf.py``, which ``make gds`` runs to
write ``build/gds/rinda_buf.gds``. The script has its own small drawing functions: a
multi-finger 5 V MOS with its contacts, a tap ring, a poly resistor, a MIM capacitor,
the met2 tracks and the via stacks. Placement and the track of each net are fixed in
the script. Every device is a g5v0d10v5 one, so a single hvi layer covers the block.

.. image:: rinda_buf_layout.png

The picture is made from the GDS by ``make layout-png`` (``layout/rinda_buf_png.py``),
with the hvi and hvntm markers hidden.

Floor plan
----------

The block is five bands stacked from the bottom. In each band a bottom row of devices
turns its met1 strips up into a channel of horizontal met2 tracks, one track a net, and
a top row mirrored above the channel brings its strips down on met3. A net used in more
than one band runs on a vertical met3 trunk in the spine along the left edge, and each
of its tracks ends on that trunk.

.. list-table::
   :header-rows: 1

   * - band
     - bottom row
     - top row
   * - 1
     - nMOS input followers, their sinks, the clamp-bias diodes
     - pMOS input followers with their clamps, in four n-wells
   * - 2
     - nMOS input pair and its tail
     - summing top sources and pMOS cascodes, follower sources, clamp-bias source
   * - 3
     - summing mirror, nMOS cascodes, class-AB nMOS
     - pMOS input pair and its tail, class-AB pMOS
   * - 4
     - output nMOS, nMOS switch halves with their dummies, enb clamps, bias-line nMOS
     - output pMOS, pMOS switch halves with their dummies, en clamps, bias-line pMOS
   * - 5
     - the two res_high_po (W=1, L=14)
     - the two Miller MIM capacitors (20 x 15 um)

Each folding node stays inside one band. The nMOS pair faces the top sources and pMOS
cascodes that take its drains (ft1, ft2), and the pMOS pair faces the summing mirror and
nMOS cascodes (fb1, fb2). The class-AB replica diodes (XNR1, XPR1) sit in the output
band beside the devices they copy. The MIM bottom plates (met3) are the Miller nodes cmp
and cmn, and the met4 top plates join over the gap and come down once to the vo track.

Matching
--------

Units of a matched pair are separate devices of equal size placed in one line. Dummies
have every terminal on their rail (vss or vdda), so LVS drops them as shorted dummies.

.. list-table::
   :header-rows: 1

   * - devices
     - arrangement
     - unit
   * - nMOS followers XNFp, XNFn
     - D A B B A D
     - W=8 L=2
   * - pMOS followers XPFp, XPFn
     - four n-wells A B B A
     - W=2x5 L=1, with one clamp unit W=5 L=1 in each well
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
   * - follower sources XPSp1-3, XPSn1-3
     - D A B A B A B D
     - W=10 L=2
   * - pair tails XNT1-2, XPT1-2
     - D A A D
     - unit mirror
   * - follower sinks XNSp, XNSn
     - D A B D
     - W=4 L=2

Each pMOS follower has its n-well on its own source (fpp or fpn), so the two followers
cannot share a well. Each is split into two units, and each unit sits in its own well
with its share of the source clamp (XCLp, XCLn, which also have their bodies on fpp and
fpn). The four wells stand in a line as A B B A, the right two holding the left two's
contents mirrored, so both followers have one centroid and see the same surroundings.
The follower sources have three units a side, which cannot share one centroid in a
line, so they are interleaved.

Guard rings and wells
---------------------

Every nMOS group is enclosed by a p+ tap ring on vss, and so are the resistors, whose
body terminal is vss. Every n-well has an n+ tap ring inside its edge on the well's own
net: vdda for the pMOS rows, fpp or fpn for the follower wells. The rings are drawn on
li only, so the device strips cross them on met1; each ring is tied to its track by one
met1 strip at a corner. The rings of the wells hug their devices above and below to keep
the follower wells small, because their junction to the substrate loads fpp and fpn.

Input node
----------

The hold node inp reaches only band 1. Its track is the lowest of that channel, with the
vss track above it and inn above that. Band 1 holds no VDDA wire or well, and the vdda
trunk starts at band 2. In the extracted netlist inp carries 18.0 fF of wiring: 9.1 fF to
vss, 6.1 fF to fpp (its own follower's source, which tracks it) and no capacitance to
vdda (``signoff run signoff/rinda_buf.toml``, build/signoff/rinda_buf/netlists).

Ports
-----

The ports are labelled on metal in the top cell, and the port order is the schematic's.

.. list-table::
   :header-rows: 1

   * - port
     - label on
     - where
   * - inp, inn
     - met2
     - band 1 channel
   * - vo
     - met3
     - spine trunk
   * - sel_a, sel_ab, sel_b, sel_bb, en, enb
     - met2
     - band 4 channel
   * - out_a, out_b
     - met2
     - band 4 channel
   * - vbn, vbp, vdda, vss
     - met3
     - spine trunks

Sign-off
--------

``signoff run signoff/rinda_buf.toml`` passes (SIGNOFF PASS) with the planted layout
fault caught.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC
     - no violation in the kit's KLayout deck and in Magic's full rules
   * - LVS
     - match (Magic and netgen), dummies dropped as shorted
   * - extraction
     - capacitance only, 1218 fF of wiring
   * - area
     - 98.3 x 184.0 um, 18,097 um2 (bounding box, rinda_buf.area_um2)
   * - fault pair_unit_wrong_side
     - caught by LVS

The row of this configuration is the loop's phase margin (bench/loop_buf.sp, the slice's
loop bench with the bias block included), the worst of out_a closed into a panel column
and both switches open. Extracted figures are from the closing CI run of commit 974e1a7
(``signoff run signoff/rinda_buf.toml``), schematic figures from ``signoff sim
signoff/rinda_buf.toml loop --schematic --corner tt,ss_cold,ff_hot``.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted (deg)
     - schematic (deg)
   * - tt
     - 58.6
     - 65.9
   * - ss_cold
     - 63.5
     - 73.6
   * - ff_hot
     - 55.3
     - 62.6

The limit is 45 degrees. At the crossings the extracted buffer gives 57.9 degrees at ss
and 105 C (``--corner ss_cold --at temp=105``) and 53.4 degrees at ff, 105 C and VDDA
4.5 V (``--corner ff_hot --at vdd=4.5``). The loss against the schematic comes from
wiring capacitance spread over the signal path. In runs of the loop bench at tt on the extracted netlist with some of its
capacitors removed, the follower outputs (fpp, fpn, fnp, fnn, the follower wells
included) give back 3.3 degrees, the folding nodes 4.2 degrees, and all of the wiring
6.9 degrees (65.2 against 65.9 on the schematic).

Through the models configuration, with its rinda_buf cell on this layout, the slice
benches simulate the extracted buffer (``signoff sim signoff/rinda.toml BENCH --corner
tt``):

.. list-table::
   :header-rows: 1

   * - bench, figure (tt)
     - extracted
     - schematic
   * - loop, pm_deg (closed / open)
     - 58.3 / 62.7 deg
     - 65.9 / 74.6 deg
   * - loop, ugf_mhz (closed)
     - 10.7 MHz
     - 11.9 MHz
   * - psrr, psrr_db (code 512)
     - 59.8 dB
     - 62.5 dB
   * - psrr_ends, psrr_db (worst: code 1023, VDDA 4.5 V)
     - 42.7 dB
     - 44.0 dB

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
   and the follower wells were large. Fix: each pair now faces the devices that take its
   drains, so the folding nodes stay in their band (16 to 20 fF), and the follower
   wells were shrunk (two fingers of W=5, rings close above and below): 55.0 degrees.
5. **met3.2 in the mirrored rows once the ring margins were cut.** Cause: a ring's tie
   strip came down on met3 0.23 um from the first device's strip. Fix: the rings keep
   0.45 um at their sides and close in only above and below the devices.
