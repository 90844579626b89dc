RINDA wake-ramp bench: wake at code 1023 with en rising as a VDDA ramp ends
* Reset is released so that READY rises on the clock edge of a load, which is then missed and the
* first line waits a whole line. The clock starts at 9 us, under reset, to keep the ramp's steps few.

.include $ROOT/bench/seq_io.spice
.include $ROOT/bench/panel.spice

* VDDA ramp, references held
Vdda vdda 0 PWL(0 0 0.5u 0 10.5u {vdd})
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* clock, reset, en
Vclk clk_s 0 PULSE(0 {vddd} 9.025u 1n 1n 24n 50n)
Rclk clk_s clk 100
Vrst rst_s 0 PWL(0 0 9.16u 0 9.161u {vddd})
Rrst rst_s rst_n 100
Ven en_s 0 PWL(0 0 10.5u 0 10.501u {vddd})
Ren en_s en 100
Xseq clk rst_n en vddd_seq 0 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en ready rinda_seq_io

* shifters of buffer 1 and the DAC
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
Cw_vbn vbn 0 50f
Cw_vbp vbp 0 50f
Xdac dac0_h dac1_h dac2_h dac3_h dac4_h dac5_h dac6_h dac7_h dac8_h dac9_h dac0_hb dac1_hb dac2_hb dac3_hb dac4_hb dac5_hb dac6_hb dac7_hb dac8_hb dac9_hb
+ ref_en_h ref_en_hb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac

* dac_out past the four gates, gates 2 to 4 open
Rw_d1 dac_out dac_o1 5
Rw_d2 dac_o1 dac_o2 5
Rw_d3 dac_o2 dac_o3 5
Rw_d4 dac_o3 dac_o4 5
Cw_d1 dac_o1 0 10f
Cw_d2 dac_o2 0 10f
Cw_d3 dac_o3 0 10f
Cw_d4 dac_o4 0 10f
Xsh2 dac_o2 0 vrefh vdda 0 hold2 rinda_sh
Xsh3 dac_o3 0 vrefh vdda 0 hold3 rinda_sh
Xsh4 dac_o4 0 vrefh vdda 0 hold4 rinda_sh

Xsh1 dac_o1 samp1_h vrefh vdda 0 hold1 rinda_sh
Cw_hold1 hold1 0 2f
Xbuf1 hold1 vo1 vo1 outa1_h outa1_hb outb1_h outb1_hb buf_en_h buf_en_hb vbn vbp vdda 0 col1 col2 rinda_buf
Cw_col1 col1 0 20f
Cw_col2 col2 0 20f
Xp1 col1 far1 panel
Xp2 col2 far2 panel

.save v(far1) v(ready) v(outa1)
.options klu
.control
tran 5n 25.5u 0 10n
let t_en = 10.5005u

* column 1's first code, 1023, comes from the first line of tests/cases/slice_lines.txt
* last sample of far1 outside 10 mV of code 1023; the record ends 15 us after en, just
* before line 2 moves column 1 to code 0
let out = abs(v(far1) - 4.1962) gt 0.01
let n = length(out)
let t_last = vecmax(time * out)
let wake = 1e6*(t_last - t_en)
if out[n-1] > 0
  let wake = 999
end
let t_ready = vecmin(time + (v(ready) lt 0.9))
let t_slot = vecmin(time + (v(outa1) lt 0.9))
let ready_us = 1e6*(t_ready - t_en)
let slot_us = 1e6*(t_slot - t_en)
if t_slot > 1
  let wake = 999
end
echo "wake_us = $&wake"
echo "ready_us = $&ready_us"
echo "slot_a1_us = $&slot_us"
rusage all
.endc
.end
