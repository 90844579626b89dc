RINDA DAC step bench: one slot at a time through the shifters, rinda_dac and four rinda_sh
* Slots of 200 ns from 200 ns carry codes 1023 0 16 512 256 768 256. sh1 samples for 75 ns
* in each, and the code then holds to the slot's end so the settled dac_out is known there.

* supplies, references through 2 ohm
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2
Vrl vrls 0 0.3
Rrl vrls vrefl 2

* enables high and the held gates' samp low, through their own shifters
Vone one 0 {vddd}
Xen one vddd vdda 0 en enb rinda_ls
Vzero zero 0 0
Xhl zero vddd vdda 0 samph samphb rinda_ls

* bias, DAC and four sample gates
Xb en enb vdda 0 vbn vbp rinda_bias
Xd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ en enb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac
Xs1 dac_out samp1 vrefh vdda 0 hold1 rinda_sh
Xs2 dac_out samph vrefh vdda 0 hold2 rinda_sh
Xs3 dac_out samph vrefh vdda 0 hold3 rinda_sh
Xs4 dac_out samph vrefh vdda 0 hold4 rinda_sh

* code bits and samp from the sequencer's output cells through 100 ohm
Vc0 c0s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc0 c0s c0a 100
Xbc0 c0a 0 0 vdrv vdrv c0 sky130_fd_sc_hd__buf_2
Xls0 c0 vddd vdda 0 d0 db0 rinda_ls
Vc1 c1s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc1 c1s c1a 100
Xbc1 c1a 0 0 vdrv vdrv c1 sky130_fd_sc_hd__buf_2
Xls1 c1 vddd vdda 0 d1 db1 rinda_ls
Vc2 c2s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc2 c2s c2a 100
Xbc2 c2a 0 0 vdrv vdrv c2 sky130_fd_sc_hd__buf_2
Xls2 c2 vddd vdda 0 d2 db2 rinda_ls
Vc3 c3s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc3 c3s c3a 100
Xbc3 c3a 0 0 vdrv vdrv c3 sky130_fd_sc_hd__buf_2
Xls3 c3 vddd vdda 0 d3 db3 rinda_ls
Vc4 c4s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0 600n 0 600.1n {1*vddd} 800n {1*vddd} 800.1n 0)
Rc4 c4s c4a 100
Xbc4 c4a 0 0 vdrv vdrv c4 sky130_fd_sc_hd__buf_2
Xls4 c4 vddd vdda 0 d4 db4 rinda_ls
Vc5 c5s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc5 c5s c5a 100
Xbc5 c5a 0 0 vdrv vdrv c5 sky130_fd_sc_hd__buf_2
Xls5 c5 vddd vdda 0 d5 db5 rinda_ls
Vc6 c6s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc6 c6s c6a 100
Xbc6 c6a 0 0 vdrv vdrv c6 sky130_fd_sc_hd__buf_2
Xls6 c6 vddd vdda 0 d6 db6 rinda_ls
Vc7 c7s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0)
Rc7 c7s c7a 100
Xbc7 c7a 0 0 vdrv vdrv c7 sky130_fd_sc_hd__buf_2
Xls7 c7 vddd vdda 0 d7 db7 rinda_ls
Vc8 c8s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0 1000n 0 1000.1n {1*vddd})
Rc8 c8s c8a 100
Xbc8 c8a 0 0 vdrv vdrv c8 sky130_fd_sc_hd__buf_2
Xls8 c8 vddd vdda 0 d8 db8 rinda_ls
Vc9 c9s 0 pwl(0 0 200n 0 200.1n {1*vddd} 400n {1*vddd} 400.1n 0 800n 0 800.1n {1*vddd} 1000n {1*vddd} 1000.1n 0 1200n 0 1200.1n {1*vddd} 1400n {1*vddd} 1400.1n 0)
Rc9 c9s c9a 100
Xbc9 c9a 0 0 vdrv vdrv c9 sky130_fd_sc_hd__buf_2
Xls9 c9 vddd vdda 0 d9 db9 rinda_ls
Vsp sps 0 pwl(0 0 200n 0 200.1n {1*vddd} 275n {1*vddd} 275.1n 0 400n 0 400.1n {1*vddd} 475n {1*vddd} 475.1n 0 600n 0 600.1n {1*vddd} 675n {1*vddd} 675.1n 0 800n 0 800.1n {1*vddd} 875n {1*vddd} 875.1n 0 1000n 0 1000.1n {1*vddd} 1075n {1*vddd} 1075.1n 0 1200n 0 1200.1n {1*vddd} 1275n {1*vddd} 1275.1n 0 1400n 0 1400.1n {1*vddd} 1475n {1*vddd} 1475.1n 0)
Rsp sps spa 100
Xbsp spa 0 0 vdrv vdrv sp sky130_fd_sc_hd__buf_2
Xlsp sp vddd vdda 0 samp1 samp1b rinda_ls
.options klu
.control
set num_threads=1
save dac_out hold1 samp1
* reltol 3e-5 with a 0.5 ns step, because at the default reltol and 0.2 ns the pedestal at
* code 1023 moved by 0.98 mV (ff, -40 C) against a converged run
option reltol=3e-5
tran 0.5n 1600n

* each slot, then the worst
* residue is dac_out 1 ns before sh1's samp falls less its settled value, the pedestal is
* sh1's held voltage at the slot's end less that dac_out, hold_err the two together
let ha = @vdda[dc]/2
let rw = 0
let pw = 0
let hw = 0
let bad = 0
let to = -1
meas tran to when v(samp1)=$&ha fall=1
if to < 0
  let bad = 1
  let to = 275e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=390n
meas tran he find v(hold1) at=390n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s1_c1023_mv = $&r"
echo "ped_s1_c1023_mv = $&p"
echo "hold_err_s1_c1023_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=2
if to < 0
  let bad = 1
  let to = 475e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=590n
meas tran he find v(hold1) at=590n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s2_c0_mv = $&r"
echo "ped_s2_c0_mv = $&p"
echo "hold_err_s2_c0_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=3
if to < 0
  let bad = 1
  let to = 675e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=790n
meas tran he find v(hold1) at=790n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s3_c16_mv = $&r"
echo "ped_s3_c16_mv = $&p"
echo "hold_err_s3_c16_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=4
if to < 0
  let bad = 1
  let to = 875e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=990n
meas tran he find v(hold1) at=990n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s4_c512_mv = $&r"
echo "ped_s4_c512_mv = $&p"
echo "hold_err_s4_c512_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=5
if to < 0
  let bad = 1
  let to = 1075e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=1190n
meas tran he find v(hold1) at=1190n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s5_c256_mv = $&r"
echo "ped_s5_c256_mv = $&p"
echo "hold_err_s5_c256_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=6
if to < 0
  let bad = 1
  let to = 1275e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=1390n
meas tran he find v(hold1) at=1390n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s6_c768_mv = $&r"
echo "ped_s6_c768_mv = $&p"
echo "hold_err_s6_c768_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end
let to = -1
meas tran to when v(samp1)=$&ha fall=7
if to < 0
  let bad = 1
  let to = 1475e-9
end
let tf = to - 1e-9
meas tran vr find v(dac_out) at=$&tf
meas tran ve find v(dac_out) at=1590n
meas tran he find v(hold1) at=1590n
let r = (vr - ve)*1000
let p = (he - vr)*1000
let h = (he - ve)*1000
echo "res_s7_c256_mv = $&r"
echo "ped_s7_c256_mv = $&p"
echo "hold_err_s7_c256_mv = $&h"
if abs(h) > hw
  let hw = abs(h)
end
if abs(r) > rw
  let rw = abs(r)
end
if abs(p) > pw
  let pw = abs(p)
end

* a failed measure prints 999
if bad > 0
  echo "residue_mv = 999"
  echo "pedestal_mv = 999"
  echo "hold_err_mv = 999"
else
  echo "residue_mv = $&rw"
  echo "pedestal_mv = $&pw"
  echo "hold_err_mv = $&hw"
end
rusage all
.endc
.end
