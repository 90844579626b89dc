* rinda_ls: 1.8 V to VDDA level shifter, cross-coupled, no static current
.subckt rinda_ls in vddd vdda vss out outb

* input inverter on VDDD, L 0.5 keeps the off device's leakage under a nA at ff, 105 C
XMi_n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi_p inb in vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-downs, W 8 to overpower the loads with only VDDD on their gates (1.62 V, -40 C)
XMn1 x1 in  vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMn2 x2 inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled loads, weak so the pull-downs win against VDDA 5.5 V
XMp1 x1 x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x2 x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, 50 fF and a gate in well under a ns
XMo_n  out  x1 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo_p  out  x1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMob_n outb x2 vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMob_p outb x2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rinda_ls
