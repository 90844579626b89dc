* rinda_bias: self-biased current reference of the RINDA slice (RINDA architecture,
* Blocks and ports: rinda_bias). A threshold-referenced loop on g5v0d10v5 devices: MA's
* gate-source voltage (about its threshold, MA being wide) sits across RS, so the loop
* current is I = Vgs(MA)/RS, about 5 uA; MA's threshold falls with temperature while the
* poly resistor's value falls too, and the two track better over process, supply and
* temperature than a beta multiplier (whose current goes as 1/(mu RS^2): +66% at ff_hot,
* seen in bench/bias.sp). The lines:
*   vbn = gate of a diode nfet_g5v0d10v5 W=4 L=2 carrying 5 uA (tt, 27 C),
*   vbp = gate of a diode pfet_g5v0d10v5 W=10 L=2 carrying 5 uA from VDDA.
* Users mirror them with the same L and repeated unit instances.
* Start-up: a weak inverter senses vbn; while vbn is near VSS it turns on a pull-down on
* vbp, which starts the loop; once vbn passes Vt the pull-down is cut.
* Power-down (en low, enb high): vbn, MA's gate and drain are clamped to VSS, vbp to VDDA, the
* start-up inverter's pull-up is cut and its output clamped low: every device is off.
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um (0.29 um diffusion).
.subckt rinda_bias en enb vdda vss vbn vbp
* --- loop. P1: the vbp diode (unit W=10 L=2); MB passes its current into RS.
XP1  vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MB: source follower onto RS; W=10 so its Vgs stays small and d has headroom
XMB  vbp nd ng vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* RS: sets I = Vgs(MA)/RS; about 200 kohm (0.5 x 150 um res_high_po, two segments)
XRS1 ng nr vss sky130_fd_pr__res_high_po w=0.5 l=150
XRS2 nr vss vss sky130_fd_pr__res_high_po w=0.5 l=150
* MA: wide (5 units of W=4 L=2, separate instances) so Vgs sits near threshold at 5 uA
XMA1 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA5 nd ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* P2: unit mirror of P1 feeding MA's drain
XP2  nd vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- vbn output: P3 (unit mirror of P1) into the W=4 L=2 nMOS diode
XP3  vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1  vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- start-up: weak inverter (two long pMOS, about 0.1 uA) senses vbn
XMsp  st_p enb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsl1 st_q vss st_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsl2 st vss st_q vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn  st vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up kick: pulls vbp down while st is high
XMst  vbp st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- power-down clamps
XMoffn vbn enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffg ng  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nd too: with MA off, P2's leakage would float nd up, turn MB on and pull vbp down
XMoffd nd  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffs st  enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffp vbp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
