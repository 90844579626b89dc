RINDA slice bench: wake, then lines P, P-bar, P and eight distinct codes
* en rises at 1.49 us, so READY comes just after a load of the line timer and the first line
* waits almost a whole line. measure/slice_post.py reads slice.dat.
.include $ROOT/analog/rinda_slice.spice
.include $ROOT/bench/seq_io.spice
.include $ROOT/bench/panel.spice

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* clock, reset, en
Vclk clk_s 0 PULSE(0 {vddd} 25n 1n 1n 24n 50n)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 100n 0 101n {vddd})
Rrst rst_s rst_n 100
Ven en_s 0 PWL(0 0 1.49u 0 1.491u {vddd})
Ren en_s en 100

Xseq clk rst_n en vddd_seq 0 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4 outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en ready rinda_seq_io
Xs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4 outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en
+ vddd vdda 0 vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8 rinda_slice
Xpanels col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8 panels8

.save v(en) v(outa1) v(outa2) v(outa3) v(outa4) v(outb1) v(outb2) v(outb3) v(outb4)
.save v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7) v(far8)
.options klu
.control
set wr_singlescale
set wr_vecnames
tran 2n 33u 0 5n
wrdata slice.dat v(en) v(outa1) v(outa2) v(outa3) v(outa4) v(outb1) v(outb2) v(outb3) v(outb4) v(far1) v(far2) v(far3) v(far4) v(far5) v(far6) v(far7) v(far8)
rusage all
.endc
.end
