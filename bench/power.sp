RINDA power bench: static power, awake, every column settled at code 512
* Taken from a transient, since a failed operating point would silently turn into one.
.include $ROOT/analog/rinda_slice.spice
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

* every gate and output switch closed
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code=512 samp=1 outa=1 outb=1 ref=1 buf=1 bias=1 t_on=10n
Xs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en
+ vddd vdda 0 vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8 rinda_slice
Xpanels col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8 panels8

.save v(far1) v(far8) v(vdda) v(vddd) v(vrefh) v(vrefl) i(vdda) i(vddd) i(vrh) i(vrl)
.options klu
.control
tran 10n 10u

* averages over 8-10 us
meas tran ia avg i(vdda) from=8u to=10u
meas tran id avg i(vddd) from=8u to=10u
meas tran ih avg i(vrh) from=8u to=10u
meas tran il avg i(vrl) from=8u to=10u
meas tran vf1 find v(far1) at=10u
meas tran vf8 find v(far8) at=10u
meas tran va avg v(vdda) from=8u to=10u
meas tran vd avg v(vddd) from=8u to=10u
meas tran vh avg v(vrefh) from=8u to=10u
meas tran vl avg v(vrefl) from=8u to=10u

* references counted as |V x I|
let pa = 1e3*abs(va*ia)
let pd = 1e3*abs(vd*id)
let pr = 1e3*(abs(vh*ih) + abs(vl*il))
let p_mw = pa + pd + pr
let far_dev_mv = 1e3*max(abs(vf1-2.25), abs(vf8-2.25))
echo "p_static_mw = $&p_mw"
echo "p_vdda_mw = $&pa"
echo "p_vddd_mw = $&pd"
echo "p_ref_mw = $&pr"
echo "far_dev_mv = $&far_dev_mv"
rusage all
.endc
.end
