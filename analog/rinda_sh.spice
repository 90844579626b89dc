* rinda_sh: sample-and-hold of one RINDA buffer input (RINDA architecture, Blocks and
* ports: rinda_sh; Budgets: Sample gate, Rejection). One instance sits at each buffer's
* input; dac_out is shared by all four.
*
* Opening order when samp falls (all before the next code reaches dac_out, 25 ns later):
*   1. main nMOS and pMOS off (one inverter stage of skew, well under 1 ns);
*      their charge drains back into the DAC through the still-closed fine gate
*   2. fine gate (1/5 size) off >= 10 ns later (RC delay on res_high_po and MIM)
*   3. each half-size dummy of the fine gate on >= 1 ns after its device is off
*      (three inverter stages after that device's gate).
* Filtered rail vf: the pull-ups of every driver whose output sits at the high rail
* while the node is held (main and fine pMOS gates, nMOS dummy gate) run from VDDA
* through R_f (1.6 Mohm res_high_po) and C_f (10 pF cap_mim_m3_1): corner 10 kHz, so
* VDDA reaches the floating hold node through their gate overlaps at 100 kHz about ten
* times weaker. A bypass pMOS, gated with the main pMOS, ties vf to VDDA while sampling,
* so each sample refreshes the rail and the drivers' switching charge does not pull it
* down over a line (second plan review, case 4).
* Wells: the n-wells of the switch and dummy pMOS devices sit on VREFH, never on VDDA or
* vf: dac_out and the hold node never exceed VREFH, so these junctions cannot forward
* bias while VDDA ramps with the references held (vf lags VDDA by its 16 us time
* constant: 0.9 V of forward bias was seen with the wells on vf, second plan review,
* case 3), and VDDA no longer reaches the hold node through a well at all.
* Junctions: ad = as = 0.29*W um^2, pd = ps = 2*(W + 0.29) um.
.subckt rinda_sh dac_out samp vrefh vdda vss hold
* --- hold capacitor: 16 x 16 um cap_mim_m3_1, about 0.5 pF (pedestal and droop budget)
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* --- main transmission gate: sized at ss, 105 C, VDDA 4.5 V for about 2 kohm at mid-rail
* (R x C_H about 1 ns of the DAC path's 6.5 ns sum of time constants)
XMn  dac_out gmn hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp  dac_out gmp hold vrefh   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- fine gate: 1/5 of the main gate (the plan's 1/10 left a third of the main gate's charge
* on the node at 3.2 V, ss/105 C: its R_on x C_H was about the 17 ns it waits); its own
* pedestal is about a fifth, cancelled by half-size dummies
XMfn dac_out gfn hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMfp dac_out gfp hold vrefh   sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
* --- half-size dummies of the fine gate (W 0.8 and 1.6), source and drain on the hold node
XMdn hold gdn hold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMdp hold gdp hold vrefh  sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
*
* --- filtered rail: R_f = four 430 um segments of 0.35 um res_high_po (about 1.6 Mohm),
* C_f = 70 x 70 um cap_mim_m3_1 (about 10 pF): corner about 10 kHz
XRf1 vdda vfa vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf2 vfa vfb vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf3 vfb vfc vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf4 vfc vf vss sky130_fd_pr__res_high_po w=0.35 l=430
XCf  vf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* bypass: on while sampling (gate with the main pMOS), W=4 refreshes 10 pF in ~10 ns
XMby vf gmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- main drivers. a = samp inverted (VDDA); gmn = a inverted (nMOS gate, high while
* sampling, 0 while held, so its pull-up may be on VDDA); gmp = samp inverted on vf.
XI1n a samp vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p a samp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gmn driver: drives the 8 um gate in about 1 ns
XI2n gmn a vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2p gmn a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gmp driver on vf: drives the 16 um gate and the bypass gate; same stage count from
* samp's complement as gmn (one), so both mains turn off within one stage
XI3n gmp samp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3p gmp samp vf vf   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* --- fine-gate delay: samp through R_d (about 120 kohm, 0.35 x 130 um res_high_po) into
* C_d (10 x 10 um MIM, about 0.2 pF): the fine gate opens 19 to 20 ns after the main gate
* (scratch runs at tt, ss/-40 C, ss/105 C, ff/105 C), the last dummy on by 22.6-23.9 ns,
* before the next code reaches dac_out; 108 um (17 ns) left a third of the main gate's
* charge on the node at code 768 (doc/notes.rst, item 12)
XRd  samp sd vss sky130_fd_pr__res_high_po w=0.35 l=130
XCd  sd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* f1 = inverse of the slow sd (long-L pull-down limits crow-bar current)
XI4n f1 sd vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4p f1 sd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gfn = f1 inverted: fine nMOS gate (high while sampling)
XI5n gfn f1 vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5p gfn f1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gfp = gfn inverted on vf: fine pMOS gate (at vf while held)
XI6n gfp gfn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6p gfp gfn vf vf   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nMOS dummy gate gdn = three long-L stages after gfn (>= 1 ns at ff_hot), last on vf
XI7n n7 gfn vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI7p n7 gfn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI8n n8 n7 vss vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI8p n8 n7 vdda vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI9n gdn n8 vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI9p gdn n8 vf vf     sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* pMOS dummy gate gdp = three long-L stages after gfp (low while held)
XI10n n10 gfp vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI10p n10 gfp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI11n n11 n10 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI11p n11 n10 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI12n gdp n11 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI12p gdp n11 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
