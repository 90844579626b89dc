RINDA bias bench: the bias lines' currents and start-up from en
* Each line carries four unit mirrors, as the buffers and the DAC load it, and 50 fF of wire.
* Two more unit mirrors read the lines (vbn at VDDA, vbp at 0 V, at 2.9 us).
.include $ROOT/bench/static_ctl.spice

* supplies, bias enabled at 0.2 us through its shifter
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vseq vddd_seq 0 {vddd}
Xctl dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 samp1 samp2 samp3 samp4
+ outa1 outa2 outa3 outa4 outb1 outb2 outb3 outb4 ref_en buf_en bias_en vddd_seq 0
+ static_ctl code=0 ref=0 buf=0 bias=1 t_on=0.2u
Xls bias_en vddd vdda 0 en enb rinda_ls
Xb en enb vdda 0 vbn vbp rinda_bias

* slice loads
Cw1 vbn 0 50f
Cw2 vbp 0 50f
XLn1 dl1 vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLp1 dl2 vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vl1 vdda dl1 0
Vl2 dl2 0 0

* unit mirrors that read the lines
XMn dn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdn vdda dn 0
XMp dp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vdp dp 0 0
.save @m.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
.options klu
.control
set num_threads=1
tran 2n 3u
let idn = @m.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
let idp = @m.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
meas tran in find idn at=2.9u
meas tran ip0 find idp at=2.9u
let ip = abs(ip0)
let ibn = 1e6*in
let ibp = 1e6*ip

* last time either is outside 5% of its settled value
let w = (time ge 0.2u) and (time le 2.9u)
let bn = w * (abs(idn - in) gt 0.05*abs(in))
let bp = w * (abs(abs(idp) - ip) gt 0.05*abs(ip))
let tb = 1e6*(vecmax(time*bn) - 0.2u)
let tb2 = 1e6*(vecmax(time*bp) - 0.2u)
if tb2 gt tb
  let tb = tb2
end
echo "ibn_ua = $&ibn"
echo "ibp_ua = $&ibp"
echo "t_bias_us = $&tb"
rusage all
.endc
.end
