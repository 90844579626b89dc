* static_ctl: steady control lines for benches that run no line, each from its own
* sky130_fd_sc_hd__buf_2 on vddd_seq (the sequencer's output cell)
.subckt static_ctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4 outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq vss code=512 samp=0 outa=0 outb=0 ref=1 buf=1 bias=1
+ t_on=10n t_son=-1 t_soff=1 t_off=1 t_on2=1
* t_on below 0 sets the lines from the start, also at the operating point (.op and .ac)
* t_son and t_soff move the samp lines, and t_off and t_on2 the three enables (1 s is never)
Vc_dac0 a_dac0 vss PWL(0 {t_on < 0 ? vddd*(floor(code/1)-2*floor(code/2)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/1)-2*floor(code/2)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/1)-2*floor(code/2))})
Vc_dac1 a_dac1 vss PWL(0 {t_on < 0 ? vddd*(floor(code/2)-2*floor(code/4)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/2)-2*floor(code/4)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/2)-2*floor(code/4))})
Vc_dac2 a_dac2 vss PWL(0 {t_on < 0 ? vddd*(floor(code/4)-2*floor(code/8)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/4)-2*floor(code/8)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/4)-2*floor(code/8))})
Vc_dac3 a_dac3 vss PWL(0 {t_on < 0 ? vddd*(floor(code/8)-2*floor(code/16)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/8)-2*floor(code/16)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/8)-2*floor(code/16))})
Vc_dac4 a_dac4 vss PWL(0 {t_on < 0 ? vddd*(floor(code/16)-2*floor(code/32)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/16)-2*floor(code/32)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/16)-2*floor(code/32))})
Vc_dac5 a_dac5 vss PWL(0 {t_on < 0 ? vddd*(floor(code/32)-2*floor(code/64)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/32)-2*floor(code/64)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/32)-2*floor(code/64))})
Vc_dac6 a_dac6 vss PWL(0 {t_on < 0 ? vddd*(floor(code/64)-2*floor(code/128)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/64)-2*floor(code/128)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/64)-2*floor(code/128))})
Vc_dac7 a_dac7 vss PWL(0 {t_on < 0 ? vddd*(floor(code/128)-2*floor(code/256)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/128)-2*floor(code/256)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/128)-2*floor(code/256))})
Vc_dac8 a_dac8 vss PWL(0 {t_on < 0 ? vddd*(floor(code/256)-2*floor(code/512)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/256)-2*floor(code/512)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/256)-2*floor(code/512))})
Vc_dac9 a_dac9 vss PWL(0 {t_on < 0 ? vddd*(floor(code/512)-2*floor(code/1024)) : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*(floor(code/512)-2*floor(code/1024)) : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*(floor(code/512)-2*floor(code/1024))})
Vc_samp1 a_samp1 vss PWL(0 {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)} {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)+1n} {vddd*samp} {t_soff} {vddd*samp} {t_soff+1n} 0)
Vc_outa1 a_outa1 vss PWL(0 {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outa})
Vc_outb1 a_outb1 vss PWL(0 {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outb})
Vc_samp2 a_samp2 vss PWL(0 {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)} {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)+1n} {vddd*samp} {t_soff} {vddd*samp} {t_soff+1n} 0)
Vc_outa2 a_outa2 vss PWL(0 {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outa})
Vc_outb2 a_outb2 vss PWL(0 {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outb})
Vc_samp3 a_samp3 vss PWL(0 {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)} {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)+1n} {vddd*samp} {t_soff} {vddd*samp} {t_soff+1n} 0)
Vc_outa3 a_outa3 vss PWL(0 {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outa})
Vc_outb3 a_outb3 vss PWL(0 {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outb})
Vc_samp4 a_samp4 vss PWL(0 {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)} {t_on < 0 && t_son < 0 ? vddd*samp : 0} {(t_son < 0 ? (t_on < 0 ? 1p : t_on) : t_son)+1n} {vddd*samp} {t_soff} {vddd*samp} {t_soff+1n} 0)
Vc_outa4 a_outa4 vss PWL(0 {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outa : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outa})
Vc_outb4 a_outb4 vss PWL(0 {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*outb : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*outb})
Vc_ref_en a_ref_en vss PWL(0 {t_on < 0 ? vddd*ref : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*ref : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*ref} {t_off} {vddd*ref} {t_off+1n} 0 {t_on2} 0 {t_on2+1n} {vddd*ref})
Vc_buf_en a_buf_en vss PWL(0 {t_on < 0 ? vddd*buf : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*buf : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*buf} {t_off} {vddd*buf} {t_off+1n} 0 {t_on2} 0 {t_on2+1n} {vddd*buf})
Vc_bias_en a_bias_en vss PWL(0 {t_on < 0 ? vddd*bias : 0} {(t_on < 0 ? 1p : t_on)} {t_on < 0 ? vddd*bias : 0} {(t_on < 0 ? 1p : t_on)+1n} {vddd*bias} {t_off} {vddd*bias} {t_off+1n} 0 {t_on2} 0 {t_on2+1n} {vddd*bias})

* output cells
Xo_dac0 a_dac0 vss vss vddd_seq vddd_seq dac0 sky130_fd_sc_hd__buf_2
Xo_dac1 a_dac1 vss vss vddd_seq vddd_seq dac1 sky130_fd_sc_hd__buf_2
Xo_dac2 a_dac2 vss vss vddd_seq vddd_seq dac2 sky130_fd_sc_hd__buf_2
Xo_dac3 a_dac3 vss vss vddd_seq vddd_seq dac3 sky130_fd_sc_hd__buf_2
Xo_dac4 a_dac4 vss vss vddd_seq vddd_seq dac4 sky130_fd_sc_hd__buf_2
Xo_dac5 a_dac5 vss vss vddd_seq vddd_seq dac5 sky130_fd_sc_hd__buf_2
Xo_dac6 a_dac6 vss vss vddd_seq vddd_seq dac6 sky130_fd_sc_hd__buf_2
Xo_dac7 a_dac7 vss vss vddd_seq vddd_seq dac7 sky130_fd_sc_hd__buf_2
Xo_dac8 a_dac8 vss vss vddd_seq vddd_seq dac8 sky130_fd_sc_hd__buf_2
Xo_dac9 a_dac9 vss vss vddd_seq vddd_seq dac9 sky130_fd_sc_hd__buf_2
Xo_samp1 a_samp1 vss vss vddd_seq vddd_seq samp1 sky130_fd_sc_hd__buf_2
Xo_samp2 a_samp2 vss vss vddd_seq vddd_seq samp2 sky130_fd_sc_hd__buf_2
Xo_samp3 a_samp3 vss vss vddd_seq vddd_seq samp3 sky130_fd_sc_hd__buf_2
Xo_samp4 a_samp4 vss vss vddd_seq vddd_seq samp4 sky130_fd_sc_hd__buf_2
Xo_outa1 a_outa1 vss vss vddd_seq vddd_seq outa1 sky130_fd_sc_hd__buf_2
Xo_outa2 a_outa2 vss vss vddd_seq vddd_seq outa2 sky130_fd_sc_hd__buf_2
Xo_outa3 a_outa3 vss vss vddd_seq vddd_seq outa3 sky130_fd_sc_hd__buf_2
Xo_outa4 a_outa4 vss vss vddd_seq vddd_seq outa4 sky130_fd_sc_hd__buf_2
Xo_outb1 a_outb1 vss vss vddd_seq vddd_seq outb1 sky130_fd_sc_hd__buf_2
Xo_outb2 a_outb2 vss vss vddd_seq vddd_seq outb2 sky130_fd_sc_hd__buf_2
Xo_outb3 a_outb3 vss vss vddd_seq vddd_seq outb3 sky130_fd_sc_hd__buf_2
Xo_outb4 a_outb4 vss vss vddd_seq vddd_seq outb4 sky130_fd_sc_hd__buf_2
Xo_ref_en a_ref_en vss vss vddd_seq vddd_seq ref_en sky130_fd_sc_hd__buf_2
Xo_buf_en a_buf_en vss vss vddd_seq vddd_seq buf_en sky130_fd_sc_hd__buf_2
Xo_bias_en a_bias_en vss vss vddd_seq vddd_seq bias_en sky130_fd_sc_hd__buf_2
.ends static_ctl
