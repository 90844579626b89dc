RINDA asleep-ramp bench: a VDDA ramp with the slice asleep and the references held
* Every control line low while VDDA ramps from 0 to its corner value over 0.5-10.5 us.
* The DAC's switched well nwh lags VREFH here, so the forward bias of the VREFH sources in
* it (the well switch Mws2 and the comparator's Mcb) is printed with their junction current.
.include $ROOT/analog/rinda_slice.spice
.include $ROOT/bench/static_ctl.spice
.include $ROOT/bench/panel.spice

* supplies, references held through 2 ohm
Vdda vdda 0 PWL(0 0 0.5u 0 10.5u {vdd})
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Vrh vrh_s 0 4.2
Rrh vrh_s vrefh 2
Vrl vrl_s 0 0.3
Rrl vrl_s vrefl 2

* slice asleep, code 0, every column on its panel
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code=0 samp=0 outa=0 outb=0 ref=0 buf=0 bias=0 t_on=10n
Xs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en
+ vddd vdda 0 vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8 rinda_slice
Xpanels col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8 panels8

.save i(vdda) v(vdda) v(vrefh) v(xs.xdac.xcore.nwh) v(col1) v(col8)
.save @m.xs.xdac.xcore.xmws2.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xs.xdac.xcore.xmcb.msky130_fd_pr__pfet_g5v0d10v5[ibs]
.save v(xs.hold1) v(xs.hold2) v(xs.hold3) v(xs.hold4)
.save v(xs.dac_o1) v(xs.dac_o2) v(xs.dac_o3) v(xs.dac_o4)
.options klu
.control
set num_threads=1
tran 5n 12u 0 20n

* worst forward bias of the junctions probed
let fw_all = vecmax(v(vrefh) - v(xs.xdac.xcore.nwh))
let fa = vecmax(v(xs.hold1) - v(vrefh))
let fb = vecmax(v(xs.hold2) - v(vrefh))
let fc = vecmax(v(xs.hold3) - v(vrefh))
let fd = vecmax(v(xs.hold4) - v(vrefh))
let ga = vecmax(v(xs.dac_o1) - v(vrefh))
let ca = vecmax(v(col1) - v(vdda))
let cb = vecmax(v(col8) - v(vdda))
if fa gt fw_all
  let fw_all = fa
end
if fb gt fw_all
  let fw_all = fb
end
if fc gt fw_all
  let fw_all = fc
end
if fd gt fw_all
  let fw_all = fd
end
if ga gt fw_all
  let fw_all = ga
end
if ca gt fw_all
  let fw_all = ca
end
if cb gt fw_all
  let fw_all = cb
end
let fwd = 1e3*fw_all
echo "asleep_fwd_mv = $&fwd"

* forward current of the two VREFH source junctions in nwh, positive when forward
let ij = @m.xs.xdac.xcore.xmws2.msky130_fd_pr__pfet_g5v0d10v5[ibs] + @m.xs.xdac.xcore.xmcb.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let ijna = 1e9*vecmax(ij)
echo "asleep_junction_na = $&ijna"

* VDDA current on a 5 ns grid, then each 100 ns mean
linearize i(vdda)
let iv = i(vdda)
let n = length(iv)
let m = n - 20
let acc = iv[0,m-1]
let k = 1
while k lt 20
  let acc = acc + iv[k,m-1+k]
  let k = k + 1
end
let avg100 = acc/20
* windows from 0.1 us to 12 us
let sink = 1e6*vecmax(avg100[20,2380])
echo "asleep_vdda_sink_ua = $&sink"
rusage all
.endc
.end
