RINDA startup bench: bias start-up after enable and after a VDDA ramp
* The whole slice at code 512 with its gates and switches open. VDDA ramps over 0.5-10.5 us
* with every enable high and the references held, the enables fall at 16 us and rise at 18 us.
* The bias current is the drain current of rinda_bias's vbn diode.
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

* slice and its panels
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code=512 samp=0 outa=0 outb=0 ref=1 buf=1 bias=1 t_on=10n t_off=16u t_on2=18u
Xs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en
+ vddd vdda 0 vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8 rinda_slice
Xpanels col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8 panels8
.save i(vdda) v(vdda) @m.xs.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
.save v(xs.hold1) v(xs.hold2) v(xs.hold3) v(xs.hold4)
.save v(xs.dac_o1) v(xs.dac_o2) v(xs.dac_o3) v(xs.dac_o4)
.save v(vrefh)
.save v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8)
.options klu
.control
set num_threads=1
tran 5n 22u 0 20n
let ib = @m.xs.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran ib_ramp find @m.xs.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] at=15.9u
meas tran ib_en find @m.xs.xbias.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] at=21.9u
* last time outside the 5% band, in each window (0 when never outside)
let w1 = (time ge 10.5u) and (time le 15.9u)
let b1 = w1 * (abs(ib - ib_ramp) gt 0.05*abs(ib_ramp))
let t1 = vecmax(time * b1)
let w2 = (time ge 18u) and (time le 21.9u)
let b2 = w2 * (abs(ib - ib_en) gt 0.05*abs(ib_en))
let t2 = vecmax(time * b2)
let ts_ramp = 1e6*(t1 - 10.5u)
if t1 eq 0
  let ts_ramp = 0
end
let ts_en = 1e6*(t2 - 18u)
let ts = ts_ramp
if ts_en gt ts_ramp
  let ts = ts_en
end
* forward bias over the ramp and the settled part (0 .. 16 us)
let wr = time le 16u
let f1 = vecmax(wr * (v(xs.hold1) - v(vrefh)))
let f2 = vecmax(wr * (v(xs.hold2) - v(vrefh)))
let f3 = vecmax(wr * (v(xs.hold3) - v(vrefh)))
let f4 = vecmax(wr * (v(xs.hold4) - v(vrefh)))
let g1 = vecmax(wr * (v(xs.dac_o1) - v(vrefh)))
let g2 = vecmax(wr * (v(xs.dac_o2) - v(vrefh)))
let g3 = vecmax(wr * (v(xs.dac_o3) - v(vrefh)))
let g4 = vecmax(wr * (v(xs.dac_o4) - v(vrefh)))
let c1 = vecmax(wr * (v(col1) - v(vdda)))
let c2 = vecmax(wr * (v(col8) - v(vdda)))
let fw_all = f1
if f2 gt fw_all
  let fw_all = f2
end
if f3 gt fw_all
  let fw_all = f3
end
if f4 gt fw_all
  let fw_all = f4
end
if g1 gt fw_all
  let fw_all = g1
end
if g2 gt fw_all
  let fw_all = g2
end
if g3 gt fw_all
  let fw_all = g3
end
if g4 gt fw_all
  let fw_all = g4
end
if c1 gt fw_all
  let fw_all = c1
end
if c2 gt fw_all
  let fw_all = c2
end
let fwd = 1e3*fw_all
echo "t_start_us = $&ts"
echo "t_start_ramp_us = $&ts_ramp"
echo "t_start_en_us = $&ts_en"
echo "ramp_fwd_mv = $&fwd"
* current into the VDDA source, each 100 ns mean from 0.1 us to 16 us
* A path from VREFH into VDDA lasts and shows in the means, while the enable edges and the
* integrator's ringing on the shifters' supply current while VDDA is still 0 do not.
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
let sink = 1e6*vecmax(avg100[20,3180])
echo "ramp_vdda_sink_ua = $&sink"
rusage all
.endc
.end
