RINDA sleep bench: supply and reference current asleep
* The sequencer's output cells have their own source (vddd_seq), so they are left out. The
* currents come from a transient, since a failed operating point would silently turn into one.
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

* every control line low
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code=0 samp=0 outa=0 outb=0 ref=0 buf=0 bias=0 t_on=10n
Xs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en
+ vddd vdda 0 vrefh vrefl col1 col2 col3 col4 col5 col6 col7 col8 rinda_slice
Xpanels col1 col2 col3 col4 col5 col6 col7 col8 far1 far2 far3 far4 far5 far6 far7 far8 panels8

.save i(vdda) i(vddd) i(vrh) i(vrl)
.options klu
.control
tran 10n 3u

* averages over the last microsecond
meas tran ia avg i(vdda) from=2u to=3u
meas tran id avg i(vddd) from=2u to=3u
meas tran ih avg i(vrh) from=2u to=3u
meas tran il avg i(vrl) from=2u to=3u
let i_ua = 1e6*(abs(ia) + abs(id) + abs(ih) + abs(il))
let ia_ua = 1e6*abs(ia)
let id_ua = 1e6*abs(id)
let ir_ua = 1e6*(abs(ih) + abs(il))
echo "i_sleep_ua = $&i_ua"
echo "i_sleep_vdda_ua = $&ia_ua"
echo "i_sleep_vddd_ua = $&id_ua"
echo "i_sleep_ref_ua = $&ir_ua"
rusage all
.endc
.end
