RINDA hold-node kickback bench: full-scale steps of a buffer onto held columns
* A twin sample gate on the same source drives nothing, so the held-node error is the held
* voltage less the twin's, 2.5 us after both gates open. The first slot, 1.5 us after the
* enables, only sets the columns, and the next comes while the buffer's clamp lines still
* settle on their filtered bias, close to the earliest line after a wake (4.1 us).

.include $ROOT/bench/panel.spice

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2

* enables
Von on_s 0 PWL(0 0 10n 0 10.1n {vddd})
Ron on_s on_a 100
Xon on_a 0 0 vdrv vdrv on_l sky130_fd_sc_hd__buf_2
Xls_bias on_l vddd vdda 0 bias_en bias_enb rinda_ls
Xls_buf on_l vddd vdda 0 buf_en buf_enb rinda_ls
Xbias bias_en bias_enb vdda 0 vbn vbp rinda_bias

* slots of 2.65 us from 1.5 us, codes 1023 1023 0 0 1023 0 1023 on columns a b a b a b a
* Each column is left at its code, so the steps cover a rise and a fall of the buffer onto a
* column held at either end, and a column pulling a still buffer across the range. The DAC
* stands in as a source through 2 kohm, its output resistance at the end codes.
* Four more slots (2.25 2.25 1.85 2.25 V on b a b a) step the buffer 0.4 V down and up,
* because a fall of a few tenths of a volt leaves the followers furthest behind when the
* fine gate turns off.
Vdac dac_s 0 PWL(0 0.3 1500n 0.3 1510n 4.1962 6800n 4.1962 6810n 0.3 12100n 0.3
+ 12110n 4.1962 14750n 4.1962 14760n 0.3 17400n 0.3 17410n 4.1962
+ 20050n 4.1962 20060n 2.25 25350n 2.25 25360n 1.85 28000n 1.85 28010n 2.25)
Rdac dac_s dac_out 2k
Cw_dac dac_out 0 40f
Rtwin dac_s dac_twin 2k
Cw_twin dac_twin 0 40f

* samp closed for 75 ns at each slot start, through its output cell and shifter
Vsamp samp_s 0 PWL(0 0 1500n 0 1500.1n {vddd} 1575n {vddd} 1575.1n 0
+ 4150n 0 4150.1n {vddd} 4225n {vddd} 4225.1n 0 6800n 0 6800.1n {vddd} 6875n {vddd} 6875.1n 0
+ 9450n 0 9450.1n {vddd} 9525n {vddd} 9525.1n 0 12100n 0 12100.1n {vddd} 12175n {vddd} 12175.1n 0
+ 14750n 0 14750.1n {vddd} 14825n {vddd} 14825.1n 0 17400n 0 17400.1n {vddd} 17475n {vddd} 17475.1n 0
+ 20050n 0 20050.1n {vddd} 20125n {vddd} 20125.1n 0 22700n 0 22700.1n {vddd} 22775n {vddd} 22775.1n 0
+ 25350n 0 25350.1n {vddd} 25425n {vddd} 25425.1n 0 28000n 0 28000.1n {vddd} 28075n {vddd} 28075.1n 0)
Rsamp samp_s samp_a 100
Xsamp samp_a 0 0 vdrv vdrv samp_l sky130_fd_sc_hd__buf_2
Xls_samp samp_l vddd vdda 0 samp samp_b rinda_ls
Rsamp_t samp_s samp_ta 100
Xsamp_t samp_ta 0 0 vdrv vdrv samp_tl sky130_fd_sc_hd__buf_2
Xls_samp_t samp_tl vddd vdda 0 samp_t samp_tb rinda_ls

* out_a and out_b closed from each slot start to 25 ns before the next
Vouta outa_s 0 PWL(0 0 1500n 0 1500.1n {vddd} 4125n {vddd} 4125.1n 0
+ 6800n 0 6800.1n {vddd} 9425n {vddd} 9425.1n 0 12100n 0 12100.1n {vddd} 14725n {vddd} 14725.1n 0
+ 17400n 0 17400.1n {vddd} 20025n {vddd} 20025.1n 0 22700n 0 22700.1n {vddd} 25325n {vddd} 25325.1n 0
+ 28000n 0 28000.1n {vddd})
Voutb outb_s 0 PWL(0 0 4150n 0 4150.1n {vddd} 6775n {vddd} 6775.1n 0
+ 9450n 0 9450.1n {vddd} 12075n {vddd} 12075.1n 0 14750n 0 14750.1n {vddd} 17375n {vddd} 17375.1n 0
+ 20050n 0 20050.1n {vddd} 22675n {vddd} 22675.1n 0 25350n 0 25350.1n {vddd} 27975n {vddd} 27975.1n 0)
Routa outa_s outa_a 100
Routb outb_s outb_a 100
Xouta outa_a 0 0 vdrv vdrv outa_l sky130_fd_sc_hd__buf_2
Xoutb outb_a 0 0 vdrv vdrv outb_l sky130_fd_sc_hd__buf_2
Xls_outa outa_l vddd vdda 0 sel_a sel_ab rinda_ls
Xls_outb outb_l vddd vdda 0 sel_b sel_bb rinda_ls

* gate, buffer and its two columns
Xsh dac_out samp vrefh vdda 0 hold rinda_sh
Cw_hold hold 0 2f
Xbuf hold vo vo sel_a sel_ab sel_b sel_bb buf_en buf_enb vbn vbp vdda 0 col_a col_b rinda_buf
Cw_vo vo 0 5f
Cw_a col_a 0 20f
Cw_b col_b 0 20f
Xpa col_a far_a panel
Xpb col_b far_b panel

* twin gate
Xtwin dac_twin samp_t vrefh vdda 0 href rinda_sh
Cw_href href 0 2f

.options klu
.option reltol=1e-4
.save v(hold) v(href)
.control
tran 1n 30.7u 0 2n

* held node less the twin's
meas tran h2 find v(hold) at=6725n
meas tran r2 find v(href) at=6725n
meas tran h3 find v(hold) at=9375n
meas tran r3 find v(href) at=9375n
meas tran h4 find v(hold) at=12025n
meas tran r4 find v(href) at=12025n
meas tran h5 find v(hold) at=14675n
meas tran r5 find v(href) at=14675n
meas tran h6 find v(hold) at=17325n
meas tran r6 find v(href) at=17325n
meas tran h7 find v(hold) at=19975n
meas tran r7 find v(href) at=19975n
meas tran h10 find v(hold) at=27925n
meas tran r10 find v(href) at=27925n
meas tran h11 find v(hold) at=30575n
meas tran r11 find v(href) at=30575n

let still_low_col = 1e3*(h2 - r2)
let fall_high_col = 1e3*(h3 - r3)
let still_high_col = 1e3*(h4 - r4)
let rise_low_col = 1e3*(h5 - r5)
let fall_low_col = 1e3*(h6 - r6)
let rise_high_col = 1e3*(h7 - r7)
let fall = max(abs(fall_high_col), abs(fall_low_col))
let rise = max(abs(rise_high_col), abs(rise_low_col))
let still = max(abs(still_low_col), abs(still_high_col))
let worst = max(max(fall, rise), still)
echo "kick_mv = $&worst"
echo "kick_fall_mv = $&fall"
echo "kick_rise_mv = $&rise"
echo "kick_still_mv = $&still"
echo "kick_fall_high_col_mv = $&fall_high_col"
echo "kick_fall_low_col_mv = $&fall_low_col"
echo "kick_rise_high_col_mv = $&rise_high_col"
echo "kick_rise_low_col_mv = $&rise_low_col"
echo "kick_still_high_col_mv = $&still_high_col"
echo "kick_still_low_col_mv = $&still_low_col"

* steps of 0.4 V, printed beside the row's full-scale figure
let fall_mid = 1e3*(h10 - r10)
let rise_mid = 1e3*(h11 - r11)
let mid = max(abs(fall_mid), abs(rise_mid))
echo "kick_mid_mv = $&mid"
echo "kick_fall_mid_mv = $&fall_mid"
echo "kick_rise_mid_mv = $&rise_mid"
rusage all
.endc
.end
