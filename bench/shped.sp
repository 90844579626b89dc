RINDA sample-gate pedestal bench: rinda_sh over codes and across 1.2-1.6 V
* The input node stands for dac_out, fed through 2 kohm (the DAC's output resistance at the
* end codes) and carrying the three other sample gates, held.

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2

* one level a 200 ns slot from 200 ns, codes 0 256 512 768 1023, then 1.2 to 1.6 V
Vin vins 0 pwl(0 0.3 400n 0.3 400.5n 1.275 600n 1.275 600.5n 2.25 800n 2.25 800.5n 3.225
+ 1000n 3.225 1000.5n 4.196 1200n 4.196 1200.5n 1.2 1400n 1.2 1400.5n 1.3 1600n 1.3 1600.5n 1.4
+ 1800n 1.4 1800.5n 1.5 2000n 1.5 2000.5n 1.6)
Rin vins din 2k

* samp through the sequencer's output cell and its own shifter, 75 ns in each slot
Vsp sps 0 pwl(0 0 200n 0 200.1n {vddd} 275n {vddd} 275.1n 0 400n 0 400.1n {vddd} 475n {vddd}
+ 475.1n 0 600n 0 600.1n {vddd} 675n {vddd} 675.1n 0 800n 0 800.1n {vddd} 875n {vddd} 875.1n 0
+ 1000n 0 1000.1n {vddd} 1075n {vddd} 1075.1n 0 1200n 0 1200.1n {vddd} 1275n {vddd} 1275.1n 0
+ 1400n 0 1400.1n {vddd} 1475n {vddd} 1475.1n 0 1600n 0 1600.1n {vddd} 1675n {vddd} 1675.1n 0
+ 1800n 0 1800.1n {vddd} 1875n {vddd} 1875.1n 0 2000n 0 2000.1n {vddd} 2075n {vddd} 2075.1n 0
+ 2200n 0 2200.1n {vddd} 2275n {vddd} 2275.1n 0)
Rsp sps spa 100
Xbsp spa 0 0 vdrv vdrv sp sky130_fd_sc_hd__buf_2
Xlsp sp vddd vdda 0 samp1 samp1b rinda_ls

* the gate under test and three held ones
Vzero zero 0 0
Xlsh zero vddd vdda 0 samph samphb rinda_ls
Xs1 din samp1 vrefh vdda 0 hold1 rinda_sh
Xs2 din samph vrefh vdda 0 hold2 rinda_sh
Xs3 din samph vrefh vdda 0 hold3 rinda_sh
Xs4 din samph vrefh vdda 0 hold4 rinda_sh

.options klu
.control
set num_threads=1
save din hold1
* reltol 3e-5 with a 0.5 ns step, because at the default reltol and 0.2 ns single codes
* moved by up to 0.50 mV (code 768, ss, -40 C, VDDA 4.5 V) against a converged run
option reltol=3e-5
tran 0.5n 2400n

* held voltage less the input node at each slot's end, and the worst
let worst = 0
meas tran h_c0 find v(hold1) at=390n
meas tran d_c0 find v(din) at=390n
let p = (h_c0 - d_c0)*1000
echo "ped_c0_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_c256 find v(hold1) at=590n
meas tran d_c256 find v(din) at=590n
let p = (h_c256 - d_c256)*1000
echo "ped_c256_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_c512 find v(hold1) at=790n
meas tran d_c512 find v(din) at=790n
let p = (h_c512 - d_c512)*1000
echo "ped_c512_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_c768 find v(hold1) at=990n
meas tran d_c768 find v(din) at=990n
let p = (h_c768 - d_c768)*1000
echo "ped_c768_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_c1023 find v(hold1) at=1190n
meas tran d_c1023 find v(din) at=1190n
let p = (h_c1023 - d_c1023)*1000
echo "ped_c1023_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_1v2 find v(hold1) at=1390n
meas tran d_1v2 find v(din) at=1390n
let p = (h_1v2 - d_1v2)*1000
echo "ped_1v2_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_1v3 find v(hold1) at=1590n
meas tran d_1v3 find v(din) at=1590n
let p = (h_1v3 - d_1v3)*1000
echo "ped_1v3_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_1v4 find v(hold1) at=1790n
meas tran d_1v4 find v(din) at=1790n
let p = (h_1v4 - d_1v4)*1000
echo "ped_1v4_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_1v5 find v(hold1) at=1990n
meas tran d_1v5 find v(din) at=1990n
let p = (h_1v5 - d_1v5)*1000
echo "ped_1v5_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
meas tran h_1v6 find v(hold1) at=2190n
meas tran d_1v6 find v(din) at=2190n
let p = (h_1v6 - d_1v6)*1000
echo "ped_1v6_mv = $&p"
if abs(p) > worst
  let worst = abs(p)
end
echo "pedestal_mv = $&worst"
rusage all
.endc
.end
