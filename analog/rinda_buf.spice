* rinda_buf: class-AB column buffer with two output switches
.subckt rinda_buf inp inn vo sel_a sel_ab sel_b sel_bb en enb vbn vbp vdda vss out_a out_b

* input followers, matched on inp and inn
* The nMOS follower's drain sits on the pMOS follower's source, which tracks the input,
* so its Cgd is bootstrapped and does not couple VDDA onto the floating hold node.
* nfet W=16 L=2: Vgs about 1.3 V at 5 uA, 32 um2 for Vt matching
XNFp fpp inp fnp vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNFn fpn inn fnn vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one sink unit each (5 uA)
XNSp fnp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSn fnn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet W=20 L=1, well on its source: small gate area, so fp* slews within the sample
* after an upward step and couples little back into the hold node
XPFp vss inp fpp fpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPFn vss inn fpn fpn sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* three source units each (15 uA, 5 uA of it to the nMOS follower): 10 uA to slew fp*
XPSp1 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSp2 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSp3 fpp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn1 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn2 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPSn3 fpn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower-source clamps
* Near the top code at low VDDA the pMOS followers cut off and fp* would sit on VDDA
* through the source units, coupling VDDA into the hold node. Above about 2.7 V in, each
* clamp takes the source current to VSS and holds fp* at its clamp line plus Vsg instead.
* pfet W=10 L=1, same L as the follower, in the follower's own well
XCLp vss vclp fpp fpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLn vss vcln fpn fpn sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vclp and vcln: two nMOS diodes on their own source each, 2.7 to 2.9 V
* W/L 1/2: high overdrive keeps fp* under VDDA - 0.25 V at ss, -40 C, 4.5 V
* The two clamps have separate lines because the inn side's clamp, rising with vo after the
* sample gate had opened, kicked a shared line, and the clamped fpp carried the kick to the
* hold node. A stack turns a change of its current into about 0.7 V times that fraction, so
* sources and diodes are large for matching (vclp - vcln reaches the nMOS pair near the top).
XPCLp vclp vbpf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCLp2 vclp vclp nclp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCLp1 nclp nclp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCLn vcln vbpf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCLn2 vcln vcln ncln vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCLn1 ncln ncln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stack sources' gate through about 0.25 Mohm, filtered by the sources' own 2 pF to VDDA
* A slewing buffer moves vbp by about 2 mV for a microsecond, and through an unfiltered gate
* that moved vclp by 10 mV across the sample gate's opening. A slower filter (0.5 Mohm and
* another 1 pF) left the lines settling when the first line after a wake was sampled.
XRf1 vbp vbpf vss sky130_fd_pr__res_high_po w=0.35 l=269

* nMOS input pair, fed by the pMOS followers
* W=20 L=1: near weak inversion at 5 uA a side
XN1p ft2 fpp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1n ft1 fpn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail, two units
XNT1 tn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 tn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pMOS input pair, fed by the nMOS followers
* W=40 L=1: about the nMOS pair's gm at 5 uA a side
XP1p fb2 fnp tp vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP1n fb1 fnn tp vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail, two units
XPT1 tp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPT2 tp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folded cascode summing
* top sources, two units a side (5 uA of pair and 5 uA of branch)
XPS1a ft1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS1b ft1 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS2a ft2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPS2b ft2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pMOS cascodes
XPC1 a1 vcp ft1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC2 a2 vcp ft2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* left branch: floating source matching the class-AB pair
XPFL b1 vabp a1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNFL a1 vabn b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* right branch: class-AB control between the output gates a2 and b2
XPAB b2 vabp a2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNAB a2 vabn b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nMOS cascodes
XNC1 b1 vcn fb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC2 b2 vcn fb2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom mirror, input at b1, two units' width a side
XNB1 fb1 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 fb2 b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold-node clamps, gate on VSS, off below about 0.8 V
* In a full-scale fall fb1, fb2 and the pMOS pair's tail went to VDDA, and the tail's pull on
* fnp through the pair's gate kept it 20 mV up as the sample gate opened.
XAC1 vss vss fb1 fb1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAC2 vss vss fb2 fb2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB bias lines
* vabn: replica of the output nMOS (0.8 of its W/L, set in simulation for about 20 uA
* quiescent at tt) under a 2x copy of the AB nMOS, on one source unit
XPBN vabn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNR2 vabn vabn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 r1 r1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* vabp: the same for the pMOS side
XNBP vabp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR2 vabp vabp r2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR1 r2 r2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascode bias lines
* vcn: long diode on two series source units (about 2.5 uA), Vgs about 1.3 V
XPBC1 vcn vbp pbc vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPBC2 pbc vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCD vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcp: long diode on two series sink units, Vsg about 1.6 V
XNBC1 vcp vbn nbc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBC2 nbc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCD vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* mA of drive into the column at full gate swing, about 20 uA quiescent at tt
XNO vo b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPO vo a2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

* miller compensation
* 0.6 pF each (20 x 15 um): about 12 MHz unity gain at tt and the internal slew rate
XCMP vo cmp sky130_fd_pr__cap_mim_m3_1 w=20 l=15
XCMN vo cmn sky130_fd_pr__cap_mim_m3_1 w=20 l=15
* about 4.9 kohm, above 1/gm of the output devices: the zero goes to the left half plane
XRMP cmp a2 vss sky130_fd_pr__res_high_po w=1 l=14
XRMN cmn b2 vss sky130_fd_pr__res_high_po w=1 l=14

* power-down clamps
* vbn and vbp are at their off rails when en is low; these hold every other line off
XQ1 vcn  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2 vabn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3 b2   enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4 b1   enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ8 vclp enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ9 vcln enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ5 vcp  en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ6 vabp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ7 a2   en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output switches
* nfet W=20, pfet W=40: 125 to 262 ohm over 0.3 to 4.2 V at ss, 105 C, 4.5 V
XSNA vo gna out_a vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPA vo gpa out_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSNB vo gnb out_b vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSPB vo gpb out_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* half-size column-side dummies: take back the column's half of the channel charge
XDNA out_a gdna out_a vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPA out_a gdpa out_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDNB out_b gdnb out_b vss  sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDPB out_b gdpb out_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* switch drivers on VDDA
* Both main gates of a switch are driven from sel_a (sel_b), because the shifter raises the
* complement about 0.45 ns before the true output falls. The pMOS gate's one stage carries
* twice the load of the nMOS gate's second stage, so both devices turn off within 0.13 ns.
* gp*, 40 um pMOS gate in about 0.5 ns
XPDAn gpa sel_a vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDAp gpa sel_a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPDBn gpb sel_b vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDBp gpb sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gn*, 20 um nMOS gate, behind a small inverter
XXDAn xa sel_a vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXDAp xa sel_a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDAn gna xa vss vss     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDAp gna xa vdda vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXDBn xb sel_b vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXDBp xb sel_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDBn gnb xb vss vss     sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDBp gnb xb vdda vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates from sel_ab (sel_bb) through an L=6 inverter
* The dummies turn on 1.2 to 3 ns after both main devices are off, at every corner run.
XDDAn gdpa sel_ab vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDDAp gdpa sel_ab vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEDAn gdna gdpa vss vss     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEDAp gdna gdpa vdda vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDDBn gdpb sel_bb vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDDBp gdpb sel_bb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEDBn gdnb gdpb vss vss     sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEDBp gdnb gdpb vdda vdda   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
