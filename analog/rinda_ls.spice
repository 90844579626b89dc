* rinda_ls: 1.8 V to VDDA level shifter of the RINDA slice (RINDA architecture, Blocks and
* ports: rinda_ls). One for each of the sequencer's 25 control lines.
*   in    1.8 V input (from a sky130_fd_sc_hd cell on VDDD)
*   out   follows in, 0..VDDA;  outb its complement
* A 1.8 V input inverter on VDDD makes inb; in and inb drive two nfet_g5v0d10v5 pull-downs
* under a cross-coupled pair of pfet_g5v0d10v5 loads; each latch node feeds a VDDA output
* inverter, so the load never sits on the latch. No path conducts at rest (no static
* current); the only rest current is leakage.
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um (0.29 um diffusion).
.subckt rinda_ls in vddd vdda vss out outb
* --- input inverter on VDDD, 1.8 V devices at L = 0.5 (3x minimum): subthreshold
* leakage falls steeply with L, so the inverter's off device stays in the pA range cold and
* well under a nA at ff, 105 C; it only drives one pull-down gate (about 10 fF).
XMi_n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_p inb in vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- pull-downs: nfet_g5v0d10v5, gate swing only VDDD (1.62 V at ss, -40 C, about 0.7 V
* over Vt), so they are wide (W = 8, minimum L) to overpower the cross-coupled load, which
* has the full VDDA (up to 5.5 V) on its gate at the start of each transition.
XMn1 x1 in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 x2 inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- cross-coupled loads: weak (W = 1, L = 1) so the pull-downs win at ss, -40 C, VDDD
* 1.62 V against VDDA 5.5 V; strong enough to raise a latch node (an output inverter's gate
* and the junctions, about 15 fF) in about 1 ns.
XMp1 x1 x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x2 x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- output inverters on VDDA: x1 is low when in is high, so out = not x1, outb = not x2.
* W 2 / 4 at minimum L: drive 50 fF plus a g5v0d10v5 gate in well under a ns, with
* p/n = 2 for about equal edges.
XMo_n  out  x1 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo_p  out  x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMob_n outb x2 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob_p outb x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rinda_ls
