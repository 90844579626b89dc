* rinda_sh: sample gate and hold capacitor at one buffer input
.subckt rinda_sh dac_out samp vrefh vdda vss hold

* hold capacitor, about 0.5 pF for pedestal and droop
XCh hold vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* main gate, about 2 kohm at mid-rail at ss, 105 C, 4.5 V (R x C_H about 1 ns)
* Every pMOS well here sits on VREFH, above any dac_out or hold voltage, so none can
* forward-bias while VDDA ramps with the references held.
XMn  dac_out gmn hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp  dac_out gmp hold vrefh   sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* main-gate dummies, half size, on 2.5 ns or more after the main gate is off
* They take back the main gate's charge on the hold side, so the fine gate and the DAC's
* output resistance do not have to drain it within the 15.5 ns or more the fine gate waits.
XMdmn hold gdmn hold vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdmp hold gdmp hold vrefh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fine gate, 1/5 of the main gate (1/10 left a third of the main charge at 3.2 V, hot)
XMfn dac_out gfn hold vss  sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMfp dac_out gfp hold vrefh   sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

* fine-gate dummies, nMOS half size, pMOS a little over
* The pMOS at W 1.6 left 1.2 to 2.2 mV at code 1023 when fed through 2 kohm, once the bypass
* kept the main pMOS gate from ending below VDDA. W 1.7 takes back that share.
XMdn hold gdn hold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMdp hold gdp hold vrefh  sky130_fd_pr__pfet_g5v0d10v5 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98

* filtered rail vf, 1.6 Mohm and 10 pF, corner about 10 kHz
* The pull-ups of every gate that stays high while the node is held run from vf, so VDDA
* reaches the floating hold node through their overlaps about ten times weaker at 100 kHz.
XRf1 vdda vfa vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf2 vfa vfb vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf3 vfb vfc vss sky130_fd_pr__res_high_po w=0.35 l=430
XRf4 vfc vf vss sky130_fd_pr__res_high_po w=0.35 l=430
XCf  vf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* rail bypass, refreshes 10 pF with a time constant of about 10 ns at ss, 105 C
* It stays on until 16 to 23 ns after the fine dummies' gate gdn has risen, the last edge
* that draws from vf, so the drivers' charge comes from VDDA rather than from C_f. Its own
* gate runs from VDDA and takes nothing from vf.
XMby vf gby vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rail keeper: after a VDDA ramp, while held, vf recovers through R_f alone (about 16 us) and
* the held gates would not turn off; this diode brings vf to VDDA - Vt at once, then stays off
XMkp vf vf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass delay after gdn, a small inverter into about 120 kohm and 0.2 pF (about 20 ns)
XB1n by1 gdn vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1p by1 gdn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRb  by1 by2 vss sky130_fd_pr__res_high_po w=0.35 l=130
XCb  by2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bypass gate driver on the slow by2, W 1/2 for the W 8 gate in a few ns
XB2n gby by2 vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2p gby by2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* main gate drivers
XI1n a samp vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p a samp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gmn, 8 um gate in about 1 ns
XI2n gmn a vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2p gmn a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gmp on vf, 16 um gate
XI3n gmp samp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3p gmp samp vf vf   sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main nMOS dummy gate, three long-L stages after gmn, last on vf
XJ1n m1 gmn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ1p m1 gmn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJ2n m2 m1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ2p m2 m1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJ3n gdmn m2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ3p gdmn m2 vf vf sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* main pMOS dummy gate, three long-L stages after gmp
XJ4n m4 gmp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ4p m4 gmp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJ5n m5 m4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ5p m5 m4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=6 ad=0.244 as=0.244 pd=2.26 ps=2.26
XJ6n gdmp m5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJ6p gdmp m5 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fine-gate delay, about 120 kohm into 0.2 pF
* The fine gate opens 15.5 ns (ff, -40 C, 5.5 V) to 23.3 ns (ss, 105 C, 4.5 V, high
* passives) after the main gate. rinda_dac holds each code line back behind a delay of the
* same resistor and capacitor, so at the sequencer's worst edges the next code moves dac_out
* 2.7 ns or more after this gate is off (race bench, ss, -40 C).
XRd  samp sd vss sky130_fd_pr__res_high_po w=0.35 l=130
XCd  sd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* inverter on the slow sd
XI4n f1 sd vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4p f1 sd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fine gate drivers
XI5n gfn f1 vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5p gfn f1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI6n gfp gfn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6p gfp gfn vf vf   sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fine nMOS dummy gate, three long-L stages after gfn, last on vf
XI7n n7 gfn vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI7p n7 gfn vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI8n n8 n7 vss vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI8p n8 n7 vdda vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI9n gdn n8 vss vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI9p gdn n8 vf vf     sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* fine pMOS dummy gate, three long-L stages after gfp
XI10n n10 gfp vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI10p n10 gfp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI11n n11 n10 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI11p n11 n10 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=3 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI12n gdp n11 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI12p gdp n11 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends
