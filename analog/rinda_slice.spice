* rinda_slice: eight-column slice, with estimated wire loads (Cw*, Rw*) until drawn
* Wire loads are 0.1 fF per um of metal over substrate, lengths from a 400 x 150 um floor plan.
.subckt rinda_slice dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4 outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd vdda vss vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8
* level shifters
Xls_dac0 dac0 vddd vdda vss dac0_h dac0_hb rinda_ls
Xls_dac1 dac1 vddd vdda vss dac1_h dac1_hb rinda_ls
Xls_dac2 dac2 vddd vdda vss dac2_h dac2_hb rinda_ls
Xls_dac3 dac3 vddd vdda vss dac3_h dac3_hb rinda_ls
Xls_dac4 dac4 vddd vdda vss dac4_h dac4_hb rinda_ls
Xls_dac5 dac5 vddd vdda vss dac5_h dac5_hb rinda_ls
Xls_dac6 dac6 vddd vdda vss dac6_h dac6_hb rinda_ls
Xls_dac7 dac7 vddd vdda vss dac7_h dac7_hb rinda_ls
Xls_dac8 dac8 vddd vdda vss dac8_h dac8_hb rinda_ls
Xls_dac9 dac9 vddd vdda vss dac9_h dac9_hb rinda_ls
Xls_samp1 samp1 vddd vdda vss samp1_h samp1_hb rinda_ls
Xls_samp2 samp2 vddd vdda vss samp2_h samp2_hb rinda_ls
Xls_samp3 samp3 vddd vdda vss samp3_h samp3_hb rinda_ls
Xls_samp4 samp4 vddd vdda vss samp4_h samp4_hb rinda_ls
Xls_outa1 outa1 vddd vdda vss outa1_h outa1_hb rinda_ls
Xls_outa2 outa2 vddd vdda vss outa2_h outa2_hb rinda_ls
Xls_outa3 outa3 vddd vdda vss outa3_h outa3_hb rinda_ls
Xls_outa4 outa4 vddd vdda vss outa4_h outa4_hb rinda_ls
Xls_outb1 outb1 vddd vdda vss outb1_h outb1_hb rinda_ls
Xls_outb2 outb2 vddd vdda vss outb2_h outb2_hb rinda_ls
Xls_outb3 outb3 vddd vdda vss outb3_h outb3_hb rinda_ls
Xls_outb4 outb4 vddd vdda vss outb4_h outb4_hb rinda_ls
Xls_ref_en ref_en vddd vdda vss ref_en_h ref_en_hb rinda_ls
Xls_buf_en buf_en vddd vdda vss buf_en_h buf_en_hb rinda_ls
Xls_bias_en bias_en vddd vdda vss bias_en_h bias_en_hb rinda_ls
* shifter outputs, about 100 um each
Cw_dac0_h dac0_h vss 10f
Cw_dac0_hb dac0_hb vss 10f
Cw_dac1_h dac1_h vss 10f
Cw_dac1_hb dac1_hb vss 10f
Cw_dac2_h dac2_h vss 10f
Cw_dac2_hb dac2_hb vss 10f
Cw_dac3_h dac3_h vss 10f
Cw_dac3_hb dac3_hb vss 10f
Cw_dac4_h dac4_h vss 10f
Cw_dac4_hb dac4_hb vss 10f
Cw_dac5_h dac5_h vss 10f
Cw_dac5_hb dac5_hb vss 10f
Cw_dac6_h dac6_h vss 10f
Cw_dac6_hb dac6_hb vss 10f
Cw_dac7_h dac7_h vss 10f
Cw_dac7_hb dac7_hb vss 10f
Cw_dac8_h dac8_h vss 10f
Cw_dac8_hb dac8_hb vss 10f
Cw_dac9_h dac9_h vss 10f
Cw_dac9_hb dac9_hb vss 10f
Cw_samp1_h samp1_h vss 10f
Cw_samp1_hb samp1_hb vss 10f
Cw_samp2_h samp2_h vss 10f
Cw_samp2_hb samp2_hb vss 10f
Cw_samp3_h samp3_h vss 10f
Cw_samp3_hb samp3_hb vss 10f
Cw_samp4_h samp4_h vss 10f
Cw_samp4_hb samp4_hb vss 10f
Cw_outa1_h outa1_h vss 10f
Cw_outa1_hb outa1_hb vss 10f
Cw_outa2_h outa2_h vss 10f
Cw_outa2_hb outa2_hb vss 10f
Cw_outa3_h outa3_h vss 10f
Cw_outa3_hb outa3_hb vss 10f
Cw_outa4_h outa4_h vss 10f
Cw_outa4_hb outa4_hb vss 10f
Cw_outb1_h outb1_h vss 10f
Cw_outb1_hb outb1_hb vss 10f
Cw_outb2_h outb2_h vss 10f
Cw_outb2_hb outb2_hb vss 10f
Cw_outb3_h outb3_h vss 10f
Cw_outb3_hb outb3_hb vss 10f
Cw_outb4_h outb4_h vss 10f
Cw_outb4_hb outb4_hb vss 10f
Cw_ref_en_h ref_en_h vss 10f
Cw_ref_en_hb ref_en_hb vss 10f
Cw_buf_en_h buf_en_h vss 10f
Cw_buf_en_hb buf_en_hb vss 10f
Cw_bias_en_h bias_en_h vss 10f
Cw_bias_en_hb bias_en_hb vss 10f
* bias, lines about 500 um
Xbias bias_en_h bias_en_hb vdda vss vbn vbp rinda_bias
Cw_vbn vbn vss 50f
Cw_vbp vbp vss 50f
* dac
Xdac dac0_h dac1_h dac2_h dac3_h dac4_h dac5_h dac6_h dac7_h dac8_h dac9_h dac0_hb dac1_hb dac2_hb dac3_hb dac4_hb dac5_hb dac6_hb dac7_hb dac8_hb dac9_hb ref_en_h ref_en_hb vrefh vrefl vbn vbp vdda vss dac_out rinda_dac
* dac_out past the four sample gates, about 400 um
Rw_d1 dac_out dac_o1 5
Rw_d2 dac_o1 dac_o2 5
Rw_d3 dac_o2 dac_o3 5
Rw_d4 dac_o3 dac_o4 5
Cw_dac1 dac_o1 vss 10f
Cw_dac2 dac_o2 vss 10f
Cw_dac3 dac_o3 vss 10f
Cw_dac4 dac_o4 vss 10f
* sample-and-holds and unity-gain buffers
Xsh1 dac_o1 samp1_h vrefh vdda vss hold1 rinda_sh
Cw_hold1 hold1 vss 2f
Xbuf1 hold1 vo1 vo1 outa1_h outa1_hb outb1_h outb1_hb buf_en_h buf_en_hb vbn vbp vdda vss col1 col2 rinda_buf
Xsh2 dac_o2 samp2_h vrefh vdda vss hold2 rinda_sh
Cw_hold2 hold2 vss 2f
Xbuf2 hold2 vo2 vo2 outa2_h outa2_hb outb2_h outb2_hb buf_en_h buf_en_hb vbn vbp vdda vss col3 col4 rinda_buf
Xsh3 dac_o3 samp3_h vrefh vdda vss hold3 rinda_sh
Cw_hold3 hold3 vss 2f
Xbuf3 hold3 vo3 vo3 outa3_h outa3_hb outb3_h outb3_hb buf_en_h buf_en_hb vbn vbp vdda vss col5 col6 rinda_buf
Xsh4 dac_o4 samp4_h vrefh vdda vss hold4 rinda_sh
Cw_hold4 hold4 vss 2f
Xbuf4 hold4 vo4 vo4 outa4_h outa4_hb outb4_h outb4_hb buf_en_h buf_en_hb vbn vbp vdda vss col7 col8 rinda_buf
* column outputs to their pads, about 200 um
Cw_col1 col1 vss 20f
Cw_col2 col2 vss 20f
Cw_col3 col3 vss 20f
Cw_col4 col4 vss 20f
Cw_col5 col5 vss 20f
Cw_col6 col6 vss 20f
Cw_col7 col7 vss 20f
Cw_col8 col8 vss 20f
.ends rinda_slice
