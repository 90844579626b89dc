RINDA agreement chain: one DAC, sample gate, buffer and column through a sequence of codes
* agree.py writes agree_codes.spice (every control line through its own output cell), sets
* the stop time and prepends the corner's header and netlist. Each slot is the sequencer's
* a_1: the code changes as samp and out_a close, samp opens 1.5 T later and out_a 50.5 T
* after closing, and the floating far end is read 3.5 T after that.
.include agree_codes.spice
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

Xsh1 dac_out samp1_h vrefh vdda 0 hold1 rinda_sh
Xbuf hold1 vo vo outa1_h outa1_hb outb1_h outb1_hb buf_en_h buf_en_hb vbn vbp vdda 0 cola colb rinda_buf
Xpa cola fara panel
Xpb colb farb panel

* the held values moved by up to 1.3 mV between the default reltol and 1e-4 (pedestals)
.option reltol=1e-4
.options klu

.save v(fara) v(hold1) v(dac_out)
.control
set wr_singlescale
tran 5n $STOP
wrdata agree_chain.dat v(fara) v(hold1) v(dac_out)
rusage all
.endc
.end
