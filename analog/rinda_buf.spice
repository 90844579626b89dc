* rinda_buf: unity-gain rail-to-rail class-AB column buffer of the RINDA slice, with its
* two transmission-gate output switches (RINDA architecture, Blocks and ports: rinda_buf;
* "Why source followers"; Budgets). g5v0d10v5 devices only.
*
* Topology (first cut):
*  - Input followers: inp and inn each drive a matching pMOS follower (source up by
*    about 1.2 V, well tied to its source) and a matching nMOS follower (source down by
*    about 1.3 V with body effect; its drain bootstrapped on the pMOS follower's
*    source). Each follower feeds the opposite pair: the pMOS followers feed the nMOS
*    pair, so it works at inp = 0.3 V; the nMOS followers feed the pMOS pair, so it
*    works at inp = 4.196 V with VDDA 4.5 V. Each follower runs at a constant 5 uA, so
*    its gate charge depends only on the held voltage.
*  - Complementary pairs (10 uA tails) folded into a cascoded summing circuit: pMOS top
*    sources (10 uA), pMOS cascodes, nMOS cascodes, nMOS bottom mirror whose input is the
*    left branch.
*  - Floating class-AB control (Monticelli/Hogervorst): in the right branch an nMOS and a
*    pMOS in parallel between the output-device gates, biased by two diode stacks
*    (replicas of the output device and of the AB device); the left branch holds a
*    matching floating source so both branches sit at the same voltages.
*  - Miller compensation from vo to both output-device gates on cap_mim_m3_1, each with
*    a series res_high_po that moves the right-half-plane zero.
*  - Output switches: vo -> out_a (sel_a / sel_ab) and vo -> out_b (sel_b / sel_bb),
*    transmission gates sized at ss, 105 C, VDDA 4.5 V, with half-size dummies on the
*    column side driven by the complements to absorb part of the opening pedestal.
*  - Bias only from vbn / vbp (unit nfet W=4 L=2, unit pfet W=10 L=2, 5 uA each at tt):
*    every current source is one or more repeated unit instances with the same L=2.
*  - Power-down (en low, enb high): vbn and vbp go to their off rails in rinda_bias, so
*    every mirror is off; the cascode lines, the class-AB lines, the mirror gate and both
*    output-device gates are clamped to their off rails here. The output switches are
*    opened by their own sel lines (the sequencer opens every switch before it lowers
*    buf_en: RINDA architecture, Line schedule).
* Currents at tt, 5 V (design values): followers 2 x 15 uA, pair tails 2 x 10 uA, summing
* top sources 2 x 10 uA, class-AB lines 2 x 5 uA, cascode lines 2 x 2.5 uA, output
* quiescent about 20 uA (replica W/L ratio): 87 uA measured at tt (doc/notes_buf.rst).
* Power-down leaves the pair gates (follower sources) floating; their tails are off.
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um (0.29 um diffusion).
.subckt rinda_buf inp inn vo sel_a sel_ab sel_b sel_bb en enb vbn vbp vdda vss out_a out_b

* ---------------- input followers (matching on inp and inn) ----------------
* Each input drives a pMOS follower (source fp*, up by about 1.2 V) and an nMOS follower
* (source fn*, down by about 1.3 V). The nMOS follower's drain sits on the pMOS
* follower's source, which tracks the input: its Cgd is bootstrapped instead of coupling
* VDDA onto the floating hold node (with the drain on VDDA it added about 0.5% of C_H,
* half of the hold node's 1% budget; RINDA architecture, Budgets: Rejection).
* Current per input: three source units (15 uA) into fp*; the nMOS follower takes one
* sink unit (5 uA) of it, the pMOS follower the other 10 uA.
* nMOS followers: W=16 L=2 (Vgs about 1.3 V at 5 uA with body effect; 32 um2: their Vt
* mismatch adds straight to the offset)
XNFp fpp inp fnp vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNFn fpn inn fnn vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* their sinks: one unit each (5 uA)
XNSp fnp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSn fnn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pMOS followers (drain at VSS, n-well on the source: no body effect): W=20 L=1, 20 um2.
* Their source fp* slews up only on its source current (the follower is cut off after an
* upward input step); while it is cut off its whole gate-to-well capacitance couples fp*
* into the floating hold node. W=40 L=2 (80 um2) was still slewing when the sample ended
* and left +15 mV (ff_hot) to +31 mV (ss, 105 C, 4.5 V) on the hold node at code 1023
* (doc/notes_buf.rst, item 8): a quarter of the area cuts both the coupling and the load.
XPFp vss inp fpp fpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPFn vss inn fpn fpn sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* their sources: three units each (15 uA, of which 5 uA go on to the nMOS follower): 10 uA
* net to slew fp* up within the 75 ns sample at ss, 105 C, 4.5 V (two units left +18 mV)
XPSp1 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSp2 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSp3 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn1 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn2 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn3 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------- nMOS input pair, fed by the pMOS followers ----------------
* W=20 L=1: near weak inversion at 5 uA a side (high gm/I), area for offset
XN1p ft2 fpp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1n ft1 fpn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: two units (10 uA)
XNT1 tn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 tn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------- pMOS input pair, fed by the nMOS followers ----------------
* W=40 L=1 (pMOS mobility about a third): comparable gm at 5 uA a side
XP1p fb2 fnp tp vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP1n fb1 fnn tp vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail: two units (10 uA)
XPT1 tp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPT2 tp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------- folded cascode summing ----------------
* top sources: two units a side (10 uA: 5 uA of nMOS pair, 5 uA of branch)
XPS1a ft1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS1b ft1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS2a ft2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS2b ft2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pMOS cascodes (gate vcp): W=10 L=1
XPC1 a1 vcp ft1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2 a2 vcp ft2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* left branch: floating current source matching the class-AB pair (same sizes)
XPFL b1 vabp a1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNFL a1 vabn b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* right branch: class-AB control between the output gates a2 (pMOS) and b2 (nMOS)
XPAB b2 vabp a2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAB a2 vabn b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nMOS cascodes (gate vcn): W=4 L=1
XNC1 b1 vcn fb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC2 b2 vcn fb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom mirror, input at b1 (the left cascode's drain): two units' width a side, L=2
XNB1 fb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 fb2 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------- bias lines from the unit mirrors ----------------
* vabn: stack of a replica of the output nMOS (0.8 of its W; the ratio was set by
* simulation for about 20 uA of quiescent current at tt, see doc/notes_buf.rst) and of
* the AB nMOS (2x its W: about its current density at twice the current), 5 uA
XPBN vabn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNR2 vabn vabn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 r1 r1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* vabp: the same for the pMOS side, 5 uA
XNBP vabp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 vabp vabp r2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 r2 r2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* vcn: diode nMOS W=1 L=4 fed by two source units in series (about 2.5 uA, saves
* current; a cascode line needs no accuracy): Vgs about 1.3 V keeps the bottom mirror
* out of triode
XPBC1 vcn vbp pbc vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPBC2 pbc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCD vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcp: diode pMOS W=2 L=4 fed by two sink units in series (about 2.5 uA), Vsg about 1.6 V
XNBC1 vcp vbn nbc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBC2 nbc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- class-AB output stage ----------------
* nMOS W=40 L=0.5, pMOS W=100 L=0.5: mA of drive into the column at full gate swing;
* quiescent about 4 x the replica current (W/L ratio 1.25 to XNR1 / XPR1, corrected for
* the class-AB devices' current density and the output devices' Vds)
XNO vo b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPO vo a2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* ---------------- Miller compensation ----------------
* 0.6 pF each (20 x 15 um of cap_mim_m3_1, about 2 fF/um2): sets about 12 MHz of
* unity gain at tt and the internal slew (tails / Cc); series res_high_po W=1 L=14
* (about 4.9 kohm, above 1/gm of the output devices) puts the zero in the left half plane
* (phase margin +8 to +14 deg against the first cut's 0.7 kohm)
XCMP vo cmp sky130_fd_pr__cap_mim_m3_1 w=20 l=15
XRMP cmp a2 vss sky130_fd_pr__res_high_po w=1 l=14
XCMN vo cmn sky130_fd_pr__cap_mim_m3_1 w=20 l=15
XRMN cmn b2 vss sky130_fd_pr__res_high_po w=1 l=14

* ---------------- power-down clamps (en low, enb high) ----------------
XQ1 vcn  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2 vabn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3 b2   enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4 b1   enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ5 vcp  en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ6 vabp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ7 a2   en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------- output switches ----------------
* transmission gates, nMOS W=20 / pMOS W=40, L=0.5: a few hundred ohm at ss, 105 C,
* 4.5 V over the whole range (the pMOS alone carries the top of the range)
XSNA vo sel_a  out_a vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPA vo sel_ab out_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNB vo sel_b  out_b vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPB vo sel_bb out_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* half-size dummies on the column side, driven by the complements: on opening they take
* back about the half of each main device's channel charge that goes to the column
* (pedestal on 35 pF: about 2.5 mV without them, about 0.6 mV with them at tt, code 1023)
XDNA out_a sel_ab out_a vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPA out_a sel_a  out_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNB out_b sel_bb out_b vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPB out_b sel_b  out_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
