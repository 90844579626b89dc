RINDA drawn buffer loop bench: loop gain by double injection between vo and inn
* Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection run.
* rinda_bias is no cell of this configuration, so it comes in as an include; each buffer
* has its own, so the two probes do not couple through bias lines.
.include $ROOT/analog/rinda_bias.spice
.include $ROOT/bench/panel.spice

Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vin src 0 2.25

* out_a closed into the column
XB1 en enb vdda 0 vbn1 vbp1 rinda_bias
Rs1 src inp1 10k
Ch1 inp1 0 0.5p
X1 inp1 x1 vo1 hi lo lo hi en enb vbn1 vbp1 vdda 0 oa1 ob1 rinda_buf
Vz1 x1 vo1 dc 0 ac 1
Iz1 0 x1 dc 0 ac 0
XPa1 oa1 fa1 panel
XPb1 ob1 fb1 panel

* both switches open
XB2 en enb vdda 0 vbn2 vbp2 rinda_bias
Rs2 src inp2 10k
Ch2 inp2 0 0.5p
X2 inp2 x2 vo2 lo hi lo hi en enb vbn2 vbp2 vdda 0 oa2 ob2 rinda_buf
Vz2 x2 vo2 dc 0 ac 1
Iz2 0 x2 dc 0 ac 0
XPa2 oa2 fa2 panel
XPb2 ob2 fb2 panel

.options klu
.control
set num_threads=1

* operating point
* Newton and both stepping methods fail on the extracted buffer at ss_cold, so the point
* comes from ngspice's transient fallback. It runs 100 us here instead of 10 us, because
* 10 us left the open-switch buffer's vo 2.4 mV short of its settled value.
optran 1 1 1 50n 100u 0
save v(x1) v(vo1) v(vbn1) v(vbp1) v(x1.a2) v(x1.b2) v(x1.fpp) v(x1.fnp) v(x1.tn) v(x1.tp)
+ v(x2) v(vo2) v(vbn2) v(vbp2) v(x2.a2) v(x2.b2) v(x2.fpp) v(x2.fnp) v(x2.tn) v(x2.tp)
op

save v(x1) v(vo1) i(Vz1) v(x2) v(vo2) i(Vz2)
* voltage injection
ac dec 40 10 1g
* current injection
alter Vz1 acmag=0
alter Vz2 acmag=0
alter Iz1 acmag=1
alter Iz2 acmag=1
ac dec 40 10 1g
setplot ac2
let tv1 = -ac1.v(vo1)/ac1.v(x1)
let iy1 = ac2.i(Vz1)
let ti1 = iy1/(1 - iy1)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(vo2)/ac1.v(x2)
let iy2 = ac2.i(Vz2)
let ti2 = iy2/(1 - iy2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let f = real(frequency)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let npts = length(f)
* phase margin: worst over every fall of |T| through 1, since a resonance can cross again
let pmc = -999
let ugc = 0
let pmo = -999
let ugo = 0
let k = 1
while k < npts
  if (m1[k-1] >= 1) and (m1[k] < 1)
    let fr = (m1[k-1] - 1)/(m1[k-1] - m1[k])
    let pmx = 180 + p1[k-1] + fr*(p1[k] - p1[k-1])
    if ugc = 0
      let ugc = f[k-1] + fr*(f[k] - f[k-1])
      let pmc = pmx
    end
    if pmx < pmc
      let pmc = pmx
    end
  end
  if (m2[k-1] >= 1) and (m2[k] < 1)
    let fr = (m2[k-1] - 1)/(m2[k-1] - m2[k])
    let pmx = 180 + p2[k-1] + fr*(p2[k] - p2[k-1])
    if ugo = 0
      let ugo = f[k-1] + fr*(f[k] - f[k-1])
      let pmo = pmx
    end
    if pmx < pmo
      let pmo = pmx
    end
  end
  let k = k + 1
end
* no loop gain at low frequency: fail
if m1[0] < 10
  let pmc = -999
end
if m2[0] < 10
  let pmo = -999
end
let pmw = pmc
if pmo < pmc
  let pmw = pmo
end
let dcg = 20*log10(m1[0])
let ugcm = ugc/1e6
let ugom = ugo/1e6
echo "pm_deg = $&pmw"
echo "pm_closed_deg = $&pmc"
echo "pm_open_deg = $&pmo"
echo "ugf_mhz = $&ugcm"
echo "ugf_open_mhz = $&ugom"
echo "dc_gain_db = $&dcg"

* operating point against a power-up
* Every source steps up at zero with every node at 0 V, and the circuit runs 150 us. The
* largest difference between the operating point and the end of that run is printed.
save v(vo1) v(vbn1) v(vbp1) v(x1.a2) v(x1.b2) v(x1.fpp) v(x1.fnp) v(x1.tn) v(x1.tp)
+ v(vo2) v(vbn2) v(vbp2) v(x2.a2) v(x2.b2) v(x2.fpp) v(x2.fnp) v(x2.tn) v(x2.tp)
tran 50n 150u uic
let last = length(time) - 1
let opdev = 0
foreach node vo1 vbn1 vbp1 x1.a2 x1.b2 x1.fpp x1.fnp x1.tn x1.tp vo2 vbn2 vbp2 x2.a2 x2.b2 x2.fpp x2.fnp x2.tn x2.tp
  let dev = abs(v($node)[last] - op1.v($node))
  if dev > opdev
    let opdev = dev
  end
end
let opdevmv = 1e3*opdev
echo "op_tran_dev_mv = $&opdevmv"
rusage all
.endc
.end
