RINDA level-shifter bench: delay and leakage of rinda_ls
* The input comes from a sky130_fd_sc_hd__buf_2 on its own VDDD, itself fed through 100 ohm.
* Each output carries 50 fF of wire and the input of a W 2/4 inverter, as the next driver.

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}

* in rises at 20 ns and falls at 220 ns, leakage read at 170-200 ns and 370-400 ns
Vsrc src 0 pwl(0 0 20n 0 20.1n {vddd} 220n {vddd} 220.1n 0)
Rsrc src a 100
Xdrv a 0 0 vdrv vdrv in sky130_fd_sc_hd__buf_2

* shifter and its loads
Xdut in vddd vdda 0 out outb rinda_ls
Cw out 0 50f
Cwb outb 0 50f
XLn ld out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp ld out vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLbn ldb outb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLbp ldb outb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.options klu
.control
set num_threads=1
save in out outb vdda vddd i(Vdda) i(Vddd)
tran 10p 400n
* delays from 50% of VDDD to 50% of VDDA
* A measure that fails keeps its 1 s preset, so the delay reads 1e9 ns.
let hd = v(vddd)[0] / 2
let ha = v(vdda)[0] / 2
let d_or = 1
let d_obf = 1
let d_of = 1
let d_obr = 1
meas tran d_or trig v(in) val=$&hd rise=1 targ v(out) val=$&ha rise=1
meas tran d_obf trig v(in) val=$&hd rise=1 targ v(outb) val=$&ha fall=1
meas tran d_of trig v(in) val=$&hd fall=1 targ v(out) val=$&ha fall=1
meas tran d_obr trig v(in) val=$&hd fall=1 targ v(outb) val=$&ha rise=1
let dmax = d_or
if d_obf > dmax
  let dmax = d_obf
end
if d_of > dmax
  let dmax = d_of
end
if d_obr > dmax
  let dmax = d_obr
end
let dmax = dmax * 1e9
echo "ls_delay_ns = $&dmax"
meas tran ia_hi avg i(Vdda) from=170n to=200n
meas tran id_hi avg i(Vddd) from=170n to=200n
meas tran ia_lo avg i(Vdda) from=370n to=400n
meas tran id_lo avg i(Vddd) from=370n to=400n
let lhi = abs(ia_hi + id_hi) * 1e9
let llo = abs(ia_lo + id_lo) * 1e9
let leak = lhi
if llo > leak
  let leak = llo
end
echo "ls_leak_na = $&leak"
let dn = d_or * 1e9
echo "d_in_out_rise_ns = $&dn"
let dn = d_of * 1e9
echo "d_in_out_fall_ns = $&dn"
let dn = d_obf * 1e9
echo "d_in_outb_fall_ns = $&dn"
let dn = d_obr * 1e9
echo "d_in_outb_rise_ns = $&dn"
rusage all
.endc
.end
