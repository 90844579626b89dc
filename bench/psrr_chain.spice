* dac, sample gate and buffer of the psrr benches, VDDA carrying the ac source
.include $ROOT/bench/static_ctl.spice
.include $ROOT/bench/panel.spice
Vdda vdda 0 DC {vdd} AC 1
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2
* level shifters of the lines this chain uses (the others' buf_2 outputs stay unloaded)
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
* the other three sample gates on dac_out, open (their drivers' inputs low), and the bus wire
Xsh2 dac_out 0 vrefh vdda 0 hold2 rinda_sh
Xsh3 dac_out 0 vrefh vdda 0 hold3 rinda_sh
Xsh4 dac_out 0 vrefh vdda 0 hold4 rinda_sh
Cw_dac dac_out 0 40f
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code={code} samp=0 outa=1 outb=0 ref=1 buf=1 bias=1 t_on=-1
Xsh1 dac_out samp1_h vrefh vdda 0 hold1 rinda_sh
* the hold node's dc comes through a 1 Gohm tie, never a closed gate, which would hide
* its coupling to VDDA
Rtie hold1 vtie 1g
Vtie vtie 0 {0.3 + code*3.9/1024}
Xbuf hold1 vo vo outa1_h outa1_hb outb1_h outb1_hb buf_en_h buf_en_hb vbn vbp vdda 0 cola colb rinda_buf
Xpa cola fara panel
Xpb colb farb panel
.options klu
.control
set wr_singlescale
set wr_vecnames

* operating point
* Where Newton and both stepping methods fail (ss_cold, code 1023, VDDA 4.5 V), ngspice
* falls back to a transient. The tie and C_H make a 0.5 ms time constant, so that
* transient runs 5 ms instead of its default 10 us, which stopped the hold node 26 mV short.
optran 1 1 1 1u 5m 0
op
let hdev = 1e3*(v(hold1) - v(vtie))
echo "hold_op_dev_mv = $&hdev"
let hold_op = v(hold1)
let vo_op = v(vo)
let far_op = v(fara)
ac dec 20 1k 10meg
alter rtie = 10g
ac dec 20 1k 10meg
let out = mag(ac1.v(fara))
let out10g = mag(v(fara))
let vdda = mag(v(vdda))
wrdata psrr.dat out out10g vdda

* operating point against a transient from it
* A point that is no equilibrium drifts: the hold node, the buffer output and the far end
* run 2 ms from the point, and the largest move is printed.
alter rtie = 1g
save v(hold1) v(vo) v(fara)
tran 1u 2m
let dh = vecmax(abs(v(hold1) - op1.hold_op))
let dv = vecmax(abs(v(vo) - op1.vo_op))
let df = vecmax(abs(v(fara) - op1.far_op))
let opdev = dh
if dv > opdev
  let opdev = dv
end
if df > opdev
  let opdev = df
end
let opdevmv = 1e3*opdev
echo "op_tran_dev_mv = $&opdevmv"
rusage all
.endc
