RINDA hold bench: droop of a held code over one line
* Two lines at line rate bring the filtered rail to its running level. Each hold node then keeps
* its code through a line without a sample, with the DAC at the far end of the range.

.include $ROOT/bench/panel.spice

* one gate on its shifter, into its buffer and two columns
.subckt hold_chain samp_src dac_out vdrv vddd vdda vrefh vbn vbp sel_a sel_ab sel_b sel_bb en enb hold
Rsrc samp_src samp_a 100
Xdrv samp_a 0 0 vdrv vdrv samp_l sky130_fd_sc_hd__buf_2
Xls samp_l vddd vdda 0 samp samp_b rinda_ls
Xsh dac_out samp vrefh vdda 0 hold rinda_sh
Cw_hold hold 0 2f
Xbuf hold vo vo sel_a sel_ab sel_b sel_bb en enb vbn vbp vdda 0 col_a col_b rinda_buf
Cw_vo vo 0 5f
Xpa col_a far_a panel
Xpb col_b far_b panel
.ends hold_chain

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* enables on, out_a closed, out_b open
Von on_s 0 PWL(0 0 10n 0 10.1n {vddd})
Ron on_s on_a 100
Xon on_a 0 0 vdrv vdrv on_l sky130_fd_sc_hd__buf_2
Voff off_s 0 0
Roff off_s off_a 100
Xoff off_a 0 0 vdrv vdrv off_l sky130_fd_sc_hd__buf_2
Xls_bias on_l vddd vdda 0 bias_en bias_enb rinda_ls
Xls_ref on_l vddd vdda 0 ref_en ref_enb rinda_ls
Xls_buf on_l vddd vdda 0 buf_en buf_enb rinda_ls
Xls_outa on_l vddd vdda 0 sel_a sel_ab rinda_ls
Xls_outb off_l vddd vdda 0 sel_b sel_bb rinda_ls
Xbias bias_en bias_enb vdda 0 vbn vbp rinda_bias

* slot codes 0 512 1023 512 in lines 1 to 3, then 1023 in lines 1 and 2 and 0 from line 3 on
Vlow low_s 0 PWL(0 0 1200n 0 1200.1n {vddd} 1300n {vddd} 1300.1n 0 1400n 0 1400.1n {vddd}
+ 6450n {vddd} 6450.1n 0 6650n 0 6650.1n {vddd} 6750n {vddd} 6750.1n 0 6850n 0 6850.1n
+ {vddd} 11900n {vddd} 11900.1n 0 12100n 0 12100.1n {vddd} 12200n {vddd} 12200.1n 0)
Vmsb msb_s 0 PWL(0 0 1100n 0 1100.1n {vddd} 6450n {vddd} 6450.1n 0 6550n 0 6550.1n {vddd}
+ 11900n {vddd} 11900.1n 0 12000n 0 12000.1n {vddd} 12300n {vddd} 12300.1n 0)
Rlow low_s low_a 100
Rmsb msb_s msb_a 100
Xo0 low_a 0 0 vdrv vdrv c0 sky130_fd_sc_hd__buf_2
Xo1 low_a 0 0 vdrv vdrv c1 sky130_fd_sc_hd__buf_2
Xo2 low_a 0 0 vdrv vdrv c2 sky130_fd_sc_hd__buf_2
Xo3 low_a 0 0 vdrv vdrv c3 sky130_fd_sc_hd__buf_2
Xo4 low_a 0 0 vdrv vdrv c4 sky130_fd_sc_hd__buf_2
Xo5 low_a 0 0 vdrv vdrv c5 sky130_fd_sc_hd__buf_2
Xo6 low_a 0 0 vdrv vdrv c6 sky130_fd_sc_hd__buf_2
Xo7 low_a 0 0 vdrv vdrv c7 sky130_fd_sc_hd__buf_2
Xo8 low_a 0 0 vdrv vdrv c8 sky130_fd_sc_hd__buf_2
Xo9 msb_a 0 0 vdrv vdrv c9 sky130_fd_sc_hd__buf_2
Xls0 c0 vddd vdda 0 d0 db0 rinda_ls
Xls1 c1 vddd vdda 0 d1 db1 rinda_ls
Xls2 c2 vddd vdda 0 d2 db2 rinda_ls
Xls3 c3 vddd vdda 0 d3 db3 rinda_ls
Xls4 c4 vddd vdda 0 d4 db4 rinda_ls
Xls5 c5 vddd vdda 0 d5 db5 rinda_ls
Xls6 c6 vddd vdda 0 d6 db6 rinda_ls
Xls7 c7 vddd vdda 0 d7 db7 rinda_ls
Xls8 c8 vddd vdda 0 d8 db8 rinda_ls
Xls9 c9 vddd vdda 0 d9 db9 rinda_ls
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ref_en ref_enb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac

* dac_out past the four gates
Rw_d1 dac_out dac_o1 5
Rw_d2 dac_o1 dac_o2 5
Rw_d3 dac_o2 dac_o3 5
Rw_d4 dac_o3 dac_o4 5
Cw_d1 dac_o1 0 10f
Cw_d2 dac_o2 0 10f
Cw_d3 dac_o3 0 10f
Cw_d4 dac_o4 0 10f

* gate k samples in slot k, gates 1 and 4 skip line 3 and gates 2 and 3 skip line 4
Vs1 s1_s 0 PWL(0 0 1000n 0 1000.1n {vddd} 1075n {vddd} 1075.1n 0 6450n 0 6450.1n {vddd}
+ 6525n {vddd} 6525.1n 0)
Vs2 s2_s 0 PWL(0 0 1100n 0 1100.1n {vddd} 1175n {vddd} 1175.1n 0 6550n 0 6550.1n {vddd}
+ 6625n {vddd} 6625.1n 0 12000n 0 12000.1n {vddd} 12075n {vddd} 12075.1n 0)
Vs3 s3_s 0 PWL(0 0 1200n 0 1200.1n {vddd} 1275n {vddd} 1275.1n 0 6650n 0 6650.1n {vddd}
+ 6725n {vddd} 6725.1n 0 12100n 0 12100.1n {vddd} 12175n {vddd} 12175.1n 0)
Vs4 s4_s 0 PWL(0 0 1300n 0 1300.1n {vddd} 1375n {vddd} 1375.1n 0 6750n 0 6750.1n {vddd}
+ 6825n {vddd} 6825.1n 0)
Xc1 s1_s dac_o1 vdrv vddd vdda vrefh vbn vbp sel_a sel_ab sel_b sel_bb buf_en buf_enb h1 hold_chain
Xc2 s2_s dac_o2 vdrv vddd vdda vrefh vbn vbp sel_a sel_ab sel_b sel_bb buf_en buf_enb h2 hold_chain
Xc3 s3_s dac_o3 vdrv vddd vdda vrefh vbn vbp sel_a sel_ab sel_b sel_bb buf_en buf_enb h3 hold_chain
Xc4 s4_s dac_o4 vdrv vddd vdda vrefh vbn vbp sel_a sel_ab sel_b sel_bb buf_en buf_enb h4 hold_chain

.save v(h1) v(h2) v(h3) v(h4) v(xc2.xsh.vf) v(vdda)
.options klu
.control
tran 5n 18.13u 0 10n

* one line from 0.5 us after each gate opened, past the buffer's recovery from the sample
meas tran a1 find v(h1) at=7.025u
meas tran b1 find v(h1) at=12.475u
meas tran a4 find v(h4) at=7.325u
meas tran b4 find v(h4) at=12.775u
meas tran a2 find v(h2) at=12.575u
meas tran b2 find v(h2) at=18.025u
meas tran a3 find v(h3) at=12.675u
meas tran b3 find v(h3) at=18.125u
meas tran vf_prev find v(xc2.xsh.vf) at=6.7u
meas tran vf_now find v(xc2.xsh.vf) at=12.15u
meas tran va find v(vdda) at=12.15u

let dr0 = 1e3*(b1 - a1)
let dr512hi = 1e3*(b4 - a4)
let dr512lo = 1e3*(b2 - a2)
let dr1023 = 1e3*(b3 - a3)
let worst = abs(dr0)
if abs(dr512hi) > worst
  let worst = abs(dr512hi)
end
if abs(dr512lo) > worst
  let worst = abs(dr512lo)
end
if abs(dr1023) > worst
  let worst = abs(dr1023)
end
let e0 = 1e3*(a1 - 0.3)
let e512 = 1e3*(a4 - 2.25)
let e1023 = 1e3*(a3 - 4.1962)
let sag = 1e3*(va - vf_now)
let step = 1e3*(vf_now - vf_prev)
echo "droop_mv = $&worst"
echo "droop_c0_mv = $&dr0"
echo "droop_c512_dac_above_mv = $&dr512hi"
echo "droop_c512_dac_below_mv = $&dr512lo"
echo "droop_c1023_mv = $&dr1023"
echo "held_err_c0_mv = $&e0"
echo "held_err_c512_mv = $&e512"
echo "held_err_c1023_mv = $&e1023"
echo "vf_sag_mv = $&sag"
echo "vf_line_step_mv = $&step"
rusage all
.endc
.end
