RINDA race bench: the sample gate's opening against the next code
* worst edges the SDC and the datasheet allow (measure/tests/test_race_timing.py)
.param smax=4n thigh=24n dmin=0n

.include $ROOT/bench/panel.spice

* supplies through 0.5 ohm, references through 2 ohm
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 0.5
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 0.5
Vdrv vdrv 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* enables high from the operating point
Von on_s 0 {vddd}
Ron on_s on_a 100
Xon on_a 0 0 vdrv vdrv on_l sky130_fd_sc_hd__buf_2
Xls_bias on_l vddd vdda 0 bias_en bias_enb rinda_ls
Xls_buf on_l vddd vdda 0 buf_en buf_enb rinda_ls
Xls_ref on_l vddd vdda 0 ref_en ref_enb rinda_ls

* code bits, each through its own buf_2 and shifter: 512, then 1023 after the rising edge
* at 400 ns, 512 from 2875 ns, 0 after the rising edge at 3250 ns
Vc0 c0_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc0 c0_s c0_a 100
Xbc0 c0_a 0 0 vdrv vdrv dac0 sky130_fd_sc_hd__buf_2
Xls0 dac0 vddd vdda 0 d0 db0 rinda_ls
Vc1 c1_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc1 c1_s c1_a 100
Xbc1 c1_a 0 0 vdrv vdrv dac1 sky130_fd_sc_hd__buf_2
Xls1 dac1 vddd vdda 0 d1 db1 rinda_ls
Vc2 c2_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc2 c2_s c2_a 100
Xbc2 c2_a 0 0 vdrv vdrv dac2 sky130_fd_sc_hd__buf_2
Xls2 dac2 vddd vdda 0 d2 db2 rinda_ls
Vc3 c3_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc3 c3_s c3_a 100
Xbc3 c3_a 0 0 vdrv vdrv dac3 sky130_fd_sc_hd__buf_2
Xls3 dac3 vddd vdda 0 d3 db3 rinda_ls
Vc4 c4_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc4 c4_s c4_a 100
Xbc4 c4_a 0 0 vdrv vdrv dac4 sky130_fd_sc_hd__buf_2
Xls4 dac4 vddd vdda 0 d4 db4 rinda_ls
Vc5 c5_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc5 c5_s c5_a 100
Xbc5 c5_a 0 0 vdrv vdrv dac5 sky130_fd_sc_hd__buf_2
Xls5 dac5 vddd vdda 0 d5 db5 rinda_ls
Vc6 c6_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc6 c6_s c6_a 100
Xbc6 c6_a 0 0 vdrv vdrv dac6 sky130_fd_sc_hd__buf_2
Xls6 dac6 vddd vdda 0 d6 db6 rinda_ls
Vc7 c7_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc7 c7_s c7_a 100
Xbc7 c7_a 0 0 vdrv vdrv dac7 sky130_fd_sc_hd__buf_2
Xls7 dac7 vddd vdda 0 d7 db7 rinda_ls
Vc8 c8_s 0 PWL(0 0 {400n+thigh+dmin} 0 {400.1n+thigh+dmin} {vddd} 2875n {vddd} 2875.1n 0)
Rc8 c8_s c8_a 100
Xbc8 c8_a 0 0 vdrv vdrv dac8 sky130_fd_sc_hd__buf_2
Xls8 dac8 vddd vdda 0 d8 db8 rinda_ls
Vc9 c9_s 0 PWL(0 {vddd} {3250n+thigh+dmin} {vddd} {3250.1n+thigh+dmin} 0)
Rc9 c9_s c9_a 100
Xbc9 c9_a 0 0 vdrv vdrv dac9 sky130_fd_sc_hd__buf_2
Xls9 dac9 vddd vdda 0 d9 db9 rinda_ls

* samp1: closed at the operating point, slots at 325 ns and 3175 ns, open smax after the
* rising edges at 400 ns and 3250 ns
Vsp sp_s 0 PWL(0 {vddd} 25n {vddd} 25.1n 0 325n 0 325.1n {vddd} {400n+smax} {vddd} {400.1n+smax} 0
+ 3175n 0 3175.1n {vddd} {3250n+smax} {vddd} {3250.1n+smax} 0)
Rsp sp_s sp_a 100
Xbsp sp_a 0 0 vdrv vdrv samp1 sky130_fd_sc_hd__buf_2
Xlssp samp1 vddd vdda 0 samp1_h samp1_hb rinda_ls

* out_a and out_b: closed at the operating point, then from their slots
Vsa sa_s 0 PWL(0 {vddd} 25n {vddd} 25.1n 0 325n 0 325.1n {vddd} 3150n {vddd} 3150.1n 0)
Rsa sa_s sa_a 100
Xbsa sa_a 0 0 vdrv vdrv outa1 sky130_fd_sc_hd__buf_2
Xlssa outa1 vddd vdda 0 outa1_h outa1_hb rinda_ls
Vsb sb_s 0 PWL(0 {vddd} 25n {vddd} 25.1n 0 3175n 0 3175.1n {vddd})
Rsb sb_s sb_a 100
Xbsb sb_a 0 0 vdrv vdrv outb1 sky130_fd_sc_hd__buf_2
Xlssb outb1 vddd vdda 0 outb1_h outb1_hb rinda_ls

* bias, DAC, the gate under test, the other three gates open, the bus wire
Xbias bias_en bias_enb vdda 0 vbn vbp rinda_bias
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ref_en ref_enb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac
Xsh1 dac_out samp1_h vrefh vdda 0 hold1 rinda_sh
Xsh2 dac_out 0 vrefh vdda 0 hold2 rinda_sh
Xsh3 dac_out 0 vrefh vdda 0 hold3 rinda_sh
Xsh4 dac_out 0 vrefh vdda 0 hold4 rinda_sh
Cw_dac dac_out 0 40f

* buffer and its two columns
Xbuf hold1 vo vo outa1_h outa1_hb outb1_h outb1_hb buf_en buf_enb vbn vbp vdda 0 cola colb rinda_buf
Xpa cola fara panel
Xpb colb farb panel

.options klu
.option reltol=1e-4
.save v(dac_out) v(hold1) v(fara) v(farb) v(samp1) v(dac0) v(dac9) v(xsh1.gfn) v(xsh1.gfp)
+ v(xsh1.gmn) v(xsh1.gmp) v(xsh1.gdmn) v(xsh1.gdmp)
.control
set num_threads=1
tran 0.5n 5700n 0 1n

let hd = @vddd[dc]/2
let ha = @vdda[dc]/2
* slot 1, next code 1023
* The code's arrival is dac_out leaving a 20 mV band either way, wider than the fine gate's
* own kick on dac_out.
meas tran t_sp1 when v(samp1)=$&hd fall=2
meas tran t_fn1 when v(xsh1.gfn)=$&ha fall=2
meas tran t_fp1 when v(xsh1.gfp)=$&ha rise=2
meas tran t_mn1 when v(xsh1.gmn)=$&ha fall=2
meas tran t_mp1 when v(xsh1.gmp)=$&ha rise=2
meas tran t_dn1 when v(xsh1.gdmn)=$&ha rise=2
meas tran t_dp1 when v(xsh1.gdmp)=$&ha fall=2
meas tran t_c1 when v(dac0)=$&hd rise=1
meas tran v01 find v(dac_out) at=$&t_c1
let vu1 = v01 + 20e-3
let vd1 = v01 - 20e-3
* one crossing may be missing (may_fail)
let t_u1 = -1
let t_d1 = -1
meas tran t_u1 when v(dac_out)=$&vu1 rise=1 td=$&t_c1
meas tran t_d1 when v(dac_out)=$&vd1 fall=1 td=$&t_c1
let t_m1 = max(t_u1, t_d1)
if t_u1 > 0 & t_d1 > 0
  let t_m1 = min(t_u1, t_d1)
end
meas tran far1 find v(fara) at=2825n
meas tran h1 find v(hold1) at=2825n
* slot 2, next code 0
meas tran t_sp2 when v(samp1)=$&hd fall=3
meas tran t_fn2 when v(xsh1.gfn)=$&ha fall=3
meas tran t_fp2 when v(xsh1.gfp)=$&ha rise=3
meas tran t_mn2 when v(xsh1.gmn)=$&ha fall=3
meas tran t_mp2 when v(xsh1.gmp)=$&ha rise=3
meas tran t_dn2 when v(xsh1.gdmn)=$&ha rise=3
meas tran t_dp2 when v(xsh1.gdmp)=$&ha fall=3
meas tran t_c2 when v(dac9)=$&hd fall=1
meas tran v02 find v(dac_out) at=$&t_c2
let vu2 = v02 + 20e-3
let vd2 = v02 - 20e-3
* one crossing may be missing (may_fail)
let t_u2 = -1
let t_d2 = -1
meas tran t_u2 when v(dac_out)=$&vu2 rise=1 td=$&t_c2
meas tran t_d2 when v(dac_out)=$&vd2 fall=1 td=$&t_c2
let t_m2 = max(t_u2, t_d2)
if t_u2 > 0 & t_d2 > 0
  let t_m2 = min(t_u2, t_d2)
end
meas tran far2 find v(farb) at=5675n
meas tran h2 find v(hold1) at=5675n

* far ends 2.5 us after each switch closes, against 2.25 V
let err_rise = 1e3*(far1 - 2.25)
let err_fall = 1e3*(far2 - 2.25)
let hold_rise = 1e3*(h1 - 2.25)
let hold_fall = 1e3*(h2 - 2.25)
let race = max(abs(err_rise), abs(err_fall))
* timing, fine gate off at its later device
let off1 = max(t_fn1, t_fp1)
let off2 = max(t_fn2, t_fp2)
let fine1 = 1e9*(off1 - t_sp1)
let fine2 = 1e9*(off2 - t_sp2)
let move1 = 1e9*(t_m1 - t_c1)
let move2 = 1e9*(t_m2 - t_c2)
let margin1 = 1e9*(t_m1 - off1)
let margin2 = 1e9*(t_m2 - off2)
let margin = min(margin1, margin2)
* fine gate after main gate
let order1 = 1e9*(min(t_fn1, t_fp1) - max(t_mn1, t_mp1))
let order2 = 1e9*(min(t_fn2, t_fp2) - max(t_mn2, t_mp2))
let order = min(order1, order2)
* main dummies after their devices
let dorder1 = 1e9*min(t_dn1 - t_mn1, t_dp1 - t_mp1)
let dorder2 = 1e9*min(t_dn2 - t_mn2, t_dp2 - t_mp2)
let dorder = min(dorder1, dorder2)
echo "race_err_mv = $&race"
echo "race_rise_mv = $&err_rise"
echo "race_fall_mv = $&err_fall"
echo "race_hold_rise_mv = $&hold_rise"
echo "race_hold_fall_mv = $&hold_fall"
echo "fine_off_rise_ns = $&fine1"
echo "fine_off_fall_ns = $&fine2"
* no margin figure without an arrival in both slots
if t_m1 > 0 & t_m2 > 0
  echo "code_move_rise_ns = $&move1"
  echo "code_move_fall_ns = $&move2"
  echo "race_margin_ns = $&margin"
else
  echo "race: dac_out did not leave its band after a code change"
end
echo "fine_after_main_ns = $&order"
echo "main_dummy_after_ns = $&dorder"
rusage all
.endc
.end
