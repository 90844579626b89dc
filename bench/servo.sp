RINDA servo bench: the DAC's two replica servo loops, loop gain and start-up
* Each loop is broken between its replica end and the amplifier input that senses it, and
* measured by Middlebrook's double injection (two .ac runs a loop).

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2
Vrl vrls 0 0.3
Rrl vrls vrefl 2

* bias enable high, ref_en rising at 1 us through its own shifter
Vone one 0 {vddd}
Xen one vddd vdda 0 ben benb rinda_ls
Xb ben benb vdda 0 vbn vbp rinda_bias
Vre res 0 dc {vddd} pwl(0 0 1u 0 1.0001u {vddd})
Rre res rea 100
Xbre rea 0 0 vdrv vdrv rei sky130_fd_sc_hd__buf_2
Xlre rei vddd vdda 0 ref_en ref_enb rinda_ls

* the DAC at code 512 with its loops opened, bit lines at VDDA levels through 1 kohm
Xd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ref_en ref_enb vrefh vrefl vbn vbp vdda 0 dac_out ptop a1in pbot a2in rinda_dac_core
Vlo lo 0 0
Vhi hi 0 {vdd}
Rd0 lo d0 1k
Rd1 lo d1 1k
Rd2 lo d2 1k
Rd3 lo d3 1k
Rd4 lo d4 1k
Rd5 lo d5 1k
Rd6 lo d6 1k
Rd7 lo d7 1k
Rd8 lo d8 1k
Rd9 hi d9 1k
Rdb0 hi db0 1k
Rdb1 hi db1 1k
Rdb2 hi db2 1k
Rdb3 hi db3 1k
Rdb4 hi db4 1k
Rdb5 hi db5 1k
Rdb6 hi db6 1k
Rdb7 hi db7 1k
Rdb8 hi db8 1k
Rdb9 lo db9 1k

* the block itself for the start-up, same code and enables
Xr d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ref_en ref_enb vrefh vrefl vbn vbp vdda 0 dac_r rinda_dac
Xr1 dac_r samph vrefh vdda 0 hold5 rinda_sh
Xr2 dac_r samph vrefh vdda 0 hold6 rinda_sh
Xr3 dac_r samph vrefh vdda 0 hold7 rinda_sh
Xr4 dac_r samph vrefh vdda 0 hold8 rinda_sh

* four held sample gates on dac_out
Rsp lo samph 1k
Xs1 dac_out samph vrefh vdda 0 hold1 rinda_sh
Xs2 dac_out samph vrefh vdda 0 hold2 rinda_sh
Xs3 dac_out samph vrefh vdda 0 hold3 rinda_sh
Xs4 dac_out samph vrefh vdda 0 hold4 rinda_sh

* loop breaks
* Not at the amplifier outputs, where the Miller capacitor's local loop would stay closed.
* That loop is unstable on its own and gives the return ratio right-half-plane poles.
Vzt a1in ptop dc 0 ac 0
Izt 0 a1in dc 0 ac 0
Vzb a2in pbot dc 0 ac 0
Izb 0 a2in dc 0 ac 0

.options klu
.control
set num_threads=1
save v(a1in) v(ptop) i(Vzt) v(a2in) v(pbot) i(Vzb)

* top loop, voltage then current injection
alter Vzt acmag=1
ac dec 40 10 1g
alter Vzt acmag=0
alter Izt acmag=1
ac dec 40 10 1g
alter Izt acmag=0

* bottom loop
alter Vzb acmag=1
ac dec 40 10 1g
alter Vzb acmag=0
alter Izb acmag=1
ac dec 40 10 1g
alter Izb acmag=0

let tvt = -ac1.v(ptop)/ac1.v(a1in)
let iyt = ac2.i(Vzt)
let tit = iyt/(1 - iyt)
let tt = (tvt*tit - 1)/(tvt + tit + 2)
let tvb = -ac3.v(pbot)/ac3.v(a2in)
let iyb = ac4.i(Vzb)
let tib = iyb/(1 - iyb)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let f = real(ac1.frequency)
let mt = mag(tt)
let mb = mag(tb)
let pt = 180/pi*cph(tt)
let pb = 180/pi*cph(tb)
let npts = length(f)

* margin at every fall of |T| through 1, the worst kept; none found gives -999
let pmt = -999
let ugt = 0
let pmb = -999
let ugb = 0
let k = 1
while k < npts
  if (mt[k-1] >= 1) and (mt[k] < 1)
    let fr = (mt[k-1] - 1)/(mt[k-1] - mt[k])
    let pmx = 180 + pt[k-1] + fr*(pt[k] - pt[k-1])
    if ugt = 0
      let ugt = f[k-1] + fr*(f[k] - f[k-1])
      let pmt = pmx
    end
    if pmx < pmt
      let pmt = pmx
    end
  end
  if (mb[k-1] >= 1) and (mb[k] < 1)
    let fr = (mb[k-1] - 1)/(mb[k-1] - mb[k])
    let pmx = 180 + pb[k-1] + fr*(pb[k] - pb[k-1])
    if ugb = 0
      let ugb = f[k-1] + fr*(f[k] - f[k-1])
      let pmb = pmx
    end
    if pmx < pmb
      let pmb = pmx
    end
  end
  let k = k + 1
end

* no loop gain at low frequency means a broken loop
if mt[0] < 10
  let pmt = -999
end
if mb[0] < 10
  let pmb = -999
end
let pmw = pmt
if pmb < pmt
  let pmw = pmb
end
let gt = 20*log10(mt[0])
let gb = 20*log10(mb[0])
let ugtm = ugt/1e6
let ugbm = ugb/1e6
echo "pm_deg = $&pmw"
echo "pm_top_deg = $&pmt"
echo "pm_bottom_deg = $&pmb"
echo "ugf_top_mhz = $&ugtm"
echo "ugf_bottom_mhz = $&ugbm"
echo "dc_gain_top_db = $&gt"
echo "dc_gain_bottom_db = $&gb"

* start-up from ref_en
* The last time either replica end is more than 1 mV from its final value, after ref_en
* crosses half of VDDA; also each end's final offset from its reference pin.
save v(ref_en) v(xr.p_top) v(xr.p_bot) v(vrefh) v(vrefl)
tran 2n 6u
let ha = @vdda[dc]/2
let ten = -1
meas tran ten when v(ref_en)=$&ha rise=1
meas tran topend avg v(xr.p_top) from=5.8u to=6u
meas tran botend avg v(xr.p_bot) from=5.8u to=6u
meas tran hend avg v(vrefh) from=5.8u to=6u
meas tran lend avg v(vrefl) from=5.8u to=6u
let et = abs(v(xr.p_top) - topend)
let eb = abs(v(xr.p_bot) - botend)
let outside = (time ge ten) and ((et gt 1m) or (eb gt 1m))
let tlast = vecmax(time*outside)
let ts = (tlast - ten)*1e6
if (ten < 0) or (tlast ge 5.5u)
  let ts = 999
end
let oft = (topend - hend)*1000
let ofb = (botend - lend)*1000
echo "t_servo_us = $&ts"
echo "top_offset_mv = $&oft"
echo "bottom_offset_mv = $&ofb"
rusage all
.endc
.end
