* rinda_bias: threshold-referenced current reference, about 5 uA on each line
.subckt rinda_bias en enb vdda vss vbn vbp

* loop, I = Vgs(MA)/RS
XP1  vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode gate vcas, one Vgs under vbp
XPcd vbp vcas vcas vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* follower onto RS, W 10 keeps its Vgs small so nd has headroom
XMB  vcas nd ng vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 190 kohm, so both lines' unit mirrors stay in 5 uA +/- 25% over corners
XRS1 ng nr vss sky130_fd_pr__res_high_po w=0.5 l=143.5
XRS2 nr vss vss sky130_fd_pr__res_high_po w=0.5 l=143.5
* five units so Vgs sits near threshold at 5 uA
XMA1 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2  nd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vbn line, a unit W 4 L 2 diode at 1.1 times the loop current
* Pc3 runs at Pcd's density, so P3's drain sits at vbp and its Vds equals P1's at any VDDA.
* Uncascoded, P3 gained current with VDDA and the line rose 14% from 4.5 to 5.5 V at ss, -40 C.
* W 11 centres the line's unit mirrors, whose drains sit well above vbn, in the same window.
XP3  p3d vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XPc3 vbn vcas p3d vdda sky130_fd_pr__pfet_g5v0d10v5 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XN1  vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, a weak inverter on vbn (two L 20 pull-ups, about 0.1 uA)
XMsp  st_p enb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsl1 st_q vss st_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsl2 st vss st_q vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn  st vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMst  vbp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XMoffn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffg ng  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nd too, or P2's leakage floats it up and MB pulls vbp down
XMoffd nd  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffs st  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp vbp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* line decoupling against the buffers' slewing, 5 pF each
XCbp vdda vbp sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends
