* one DAC tap, sample gate and buffer of the chain benches, with mismatch
.include $ROOT/bench/static_ctl.spice
.include $ROOT/bench/panel.spice

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* shifters of the lines used
Xls_dac0 dac0 vddd vdda 0 dac0_h dac0_hb rinda_ls
Xls_dac1 dac1 vddd vdda 0 dac1_h dac1_hb rinda_ls
Xls_dac2 dac2 vddd vdda 0 dac2_h dac2_hb rinda_ls
Xls_dac3 dac3 vddd vdda 0 dac3_h dac3_hb rinda_ls
Xls_dac4 dac4 vddd vdda 0 dac4_h dac4_hb rinda_ls
Xls_dac5 dac5 vddd vdda 0 dac5_h dac5_hb rinda_ls
Xls_dac6 dac6 vddd vdda 0 dac6_h dac6_hb rinda_ls
Xls_dac7 dac7 vddd vdda 0 dac7_h dac7_hb rinda_ls
Xls_dac8 dac8 vddd vdda 0 dac8_h dac8_hb rinda_ls
Xls_dac9 dac9 vddd vdda 0 dac9_h dac9_hb rinda_ls
Xls_samp1 samp1 vddd vdda 0 samp1_h samp1_hb rinda_ls
Xls_outa1 outa1 vddd vdda 0 outa1_h outa1_hb rinda_ls
Xls_outb1 outb1 vddd vdda 0 outb1_h outb1_hb rinda_ls
Xls_ref_en ref_en vddd vdda 0 ref_en_h ref_en_hb rinda_ls
Xls_buf_en buf_en vddd vdda 0 buf_en_h buf_en_hb rinda_ls
Xls_bias_en bias_en vddd vdda 0 bias_en_h bias_en_hb rinda_ls

Xbias bias_en_h bias_en_hb vdda 0 vbn vbp rinda_bias
Xdac dac0_h dac1_h dac2_h dac3_h dac4_h dac5_h dac6_h dac7_h dac8_h dac9_h dac0_hb dac1_hb dac2_hb dac3_hb dac4_hb dac5_hb dac6_hb dac7_hb dac8_hb dac9_hb ref_en_h ref_en_hb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac

* the other three gates, open, and the bus wire
Xsh2 dac_out 0 vrefh vdda 0 hold2 rinda_sh
Xsh3 dac_out 0 vrefh vdda 0 hold3 rinda_sh
Xsh4 dac_out 0 vrefh vdda 0 hold4 rinda_sh
Cw_dac dac_out 0 40f

* one 75 ns sample at 3 us, out_a closed from 10 ns
* The sample comes at 3 us because the DAC's compensation loop is still settling at 1 us
* (9.6 mV high at tt).
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code={code} samp=1 outa=1 outb=0 ref=1 buf=1 bias=1 t_on=10n t_son=3u t_soff=3.075u
Xsh1 dac_out samp1_h vrefh vdda 0 hold1 rinda_sh
Xbuf hold1 vo vo outa1_h outa1_hb outb1_h outb1_hb buf_en_h buf_en_hb vbn vbp vdda 0 cola colb rinda_buf
Xpa cola fara panel
Xpb colb farb panel
