* dacdc: DC bench of rinda_dac (RINDA design review R1, R11; RINDA architecture, Budgets:
* Drive). References through 2 ohm, bit inputs at the level shifters' levels (0 / vdd)
* through 1 kohm, bias lines from rinda_bias. One operating point a code (the DAC holds no
* state, so an operating point that falls back to a transient still settles to the same
* answer; each is checked for a sane output before it is used).
* Prints: err_cC_mv (dac_out minus 0.3 + 3.9*C/1024 V) at codes 0 15 16 511 512 1008 1023,
* dc_err_mv (worst |err|), dc_own_err_mv (worst error against the DAC's own reference pins,
* v(vrefl) + C/1024 (v(vrefh) - v(vrefl)), so without the bench's 2 ohm source drops but
* with the VREFH switch's), and the drive budget's terms where they peak:
*   ref_drop_mv   string current x 2 ohm (each reference source)
*   sw_drop_mv    drop across the VREFH power-down switch
*   di_ua         worst sub-string mismatch current: source, or sink plus its cascode's
*                 impact-ionisation current (which leaves VL too), minus V_sub/R_sub
*   sel_drop_mv   worst drop that current leaves across a 6-bit selector (bus minus tap)
*   i_string_ua   string current; i_sleep_ref_ua (VREFH and VREFL sources) and
*   i_sleep_vdda_ua (the DAC's VDDA) with ref_en low and the bias disabled.
Vdda vdda 0 {vdd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2
Vrl vrls 0 0.3
Rrl vrls vrefl 2
Ven ens 0 {vdd}
Renb ens ren 1k
Venb enbs 0 0
Renbb enbs renb 1k
* the bias runs from its own copy of VDDA, so i_sleep_vdda_ua is the DAC's alone
Vddb vddb 0 {vdd}
Xb ren renb vddb 0 vbn vbp rinda_bias
Xd d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 db0 db1 db2 db3 db4 db5 db6 db7 db8 db9
+ ren renb vrefh vrefl vbn vbp vdda 0 dac_out rinda_dac
Vd0 d0s 0 0
Rd0 d0s d0 1k
Vdb0 db0s 0 0
Rdb0 db0s db0 1k
Vd1 d1s 0 0
Rd1 d1s d1 1k
Vdb1 db1s 0 0
Rdb1 db1s db1 1k
Vd2 d2s 0 0
Rd2 d2s d2 1k
Vdb2 db2s 0 0
Rdb2 db2s db2 1k
Vd3 d3s 0 0
Rd3 d3s d3 1k
Vdb3 db3s 0 0
Rdb3 db3s db3 1k
Vd4 d4s 0 0
Rd4 d4s d4 1k
Vdb4 db4s 0 0
Rdb4 db4s db4 1k
Vd5 d5s 0 0
Rd5 d5s d5 1k
Vdb5 db5s 0 0
Rdb5 db5s db5 1k
Vd6 d6s 0 0
Rd6 d6s d6 1k
Vdb6 db6s 0 0
Rdb6 db6s db6 1k
Vd7 d7s 0 0
Rd7 d7s d7 1k
Vdb7 db7s 0 0
Rdb7 db7s db7 1k
Vd8 d8s 0 0
Rd8 d8s d8 1k
Vdb8 db8s 0 0
Rdb8 db8s db8 1k
Vd9 d9s 0 0
Rd9 d9s d9 1k
Vdb9 db9s 0 0
Rdb9 db9s db9 1k
.control
set num_threads=1
let vv = @vdda[dc]
let worst = 0
let worst_own = 0
let didi = 0
let seld = 0
let bad = 0
alter vd0 dc = 0
alter vdb0 dc = $&vv
alter vd1 dc = 0
alter vdb1 dc = $&vv
alter vd2 dc = 0
alter vdb2 dc = $&vv
alter vd3 dc = 0
alter vdb3 dc = $&vv
alter vd4 dc = 0
alter vdb4 dc = $&vv
alter vd5 dc = 0
alter vdb5 dc = $&vv
alter vd6 dc = 0
alter vdb6 dc = $&vv
alter vd7 dc = 0
alter vdb7 dc = $&vv
alter vd8 dc = 0
alter vdb8 dc = $&vv
alter vd9 dc = 0
alter vdb9 dc = $&vv
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*0/1024))*1000
let eo = (vo - (v(vrefl) + 0/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c0_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t1))*1000
let sl = (v(xd.vl) - v(vrefl))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = $&vv
alter vdb0 dc = 0
alter vd1 dc = $&vv
alter vdb1 dc = 0
alter vd2 dc = $&vv
alter vdb2 dc = 0
alter vd3 dc = $&vv
alter vdb3 dc = 0
alter vd4 dc = 0
alter vdb4 dc = $&vv
alter vd5 dc = 0
alter vdb5 dc = $&vv
alter vd6 dc = 0
alter vdb6 dc = $&vv
alter vd7 dc = 0
alter vdb7 dc = $&vv
alter vd8 dc = 0
alter vdb8 dc = $&vv
alter vd9 dc = 0
alter vdb9 dc = $&vv
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*15/1024))*1000
let eo = (vo - (v(vrefl) + 15/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c15_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t1))*1000
let sl = (v(xd.vl) - v(vrefl))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = 0
alter vdb0 dc = $&vv
alter vd1 dc = 0
alter vdb1 dc = $&vv
alter vd2 dc = 0
alter vdb2 dc = $&vv
alter vd3 dc = 0
alter vdb3 dc = $&vv
alter vd4 dc = $&vv
alter vdb4 dc = 0
alter vd5 dc = 0
alter vdb5 dc = $&vv
alter vd6 dc = 0
alter vdb6 dc = $&vv
alter vd7 dc = 0
alter vdb7 dc = $&vv
alter vd8 dc = 0
alter vdb8 dc = $&vv
alter vd9 dc = 0
alter vdb9 dc = $&vv
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*16/1024))*1000
let eo = (vo - (v(vrefl) + 16/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c16_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t2))*1000
let sl = (v(xd.vl) - v(xd.t1))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = $&vv
alter vdb0 dc = 0
alter vd1 dc = $&vv
alter vdb1 dc = 0
alter vd2 dc = $&vv
alter vdb2 dc = 0
alter vd3 dc = $&vv
alter vdb3 dc = 0
alter vd4 dc = $&vv
alter vdb4 dc = 0
alter vd5 dc = $&vv
alter vdb5 dc = 0
alter vd6 dc = $&vv
alter vdb6 dc = 0
alter vd7 dc = $&vv
alter vdb7 dc = 0
alter vd8 dc = $&vv
alter vdb8 dc = 0
alter vd9 dc = 0
alter vdb9 dc = $&vv
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*511/1024))*1000
let eo = (vo - (v(vrefl) + 511/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c511_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t32))*1000
let sl = (v(xd.vl) - v(xd.t31))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = 0
alter vdb0 dc = $&vv
alter vd1 dc = 0
alter vdb1 dc = $&vv
alter vd2 dc = 0
alter vdb2 dc = $&vv
alter vd3 dc = 0
alter vdb3 dc = $&vv
alter vd4 dc = 0
alter vdb4 dc = $&vv
alter vd5 dc = 0
alter vdb5 dc = $&vv
alter vd6 dc = 0
alter vdb6 dc = $&vv
alter vd7 dc = 0
alter vdb7 dc = $&vv
alter vd8 dc = 0
alter vdb8 dc = $&vv
alter vd9 dc = $&vv
alter vdb9 dc = 0
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*512/1024))*1000
let eo = (vo - (v(vrefl) + 512/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c512_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t33))*1000
let sl = (v(xd.vl) - v(xd.t32))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = 0
alter vdb0 dc = $&vv
alter vd1 dc = 0
alter vdb1 dc = $&vv
alter vd2 dc = 0
alter vdb2 dc = $&vv
alter vd3 dc = 0
alter vdb3 dc = $&vv
alter vd4 dc = $&vv
alter vdb4 dc = 0
alter vd5 dc = $&vv
alter vdb5 dc = 0
alter vd6 dc = $&vv
alter vdb6 dc = 0
alter vd7 dc = $&vv
alter vdb7 dc = 0
alter vd8 dc = $&vv
alter vdb8 dc = 0
alter vd9 dc = $&vv
alter vdb9 dc = 0
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*1008/1024))*1000
let eo = (vo - (v(vrefl) + 1008/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c1008_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t64))*1000
let sl = (v(xd.vl) - v(xd.t63))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
alter vd0 dc = $&vv
alter vdb0 dc = 0
alter vd1 dc = $&vv
alter vdb1 dc = 0
alter vd2 dc = $&vv
alter vdb2 dc = 0
alter vd3 dc = $&vv
alter vdb3 dc = 0
alter vd4 dc = $&vv
alter vdb4 dc = 0
alter vd5 dc = $&vv
alter vdb5 dc = 0
alter vd6 dc = $&vv
alter vdb6 dc = 0
alter vd7 dc = $&vv
alter vdb7 dc = 0
alter vd8 dc = $&vv
alter vdb8 dc = 0
alter vd9 dc = $&vv
alter vdb9 dc = 0
op
let vo = v(dac_out)
if (vo < 0.2) | (vo > 4.3)
  let bad = 1
end
let err = (vo - (0.3 + 3.9*1023/1024))*1000
let eo = (vo - (v(vrefl) + 1023/1024*(v(vrefh) - v(vrefl))))*1000
if abs(eo) > worst_own
  let worst_own = abs(eo)
end
echo "err_c1023_mv = $&err"
if abs(err) > worst
  let worst = abs(err)
end
let irep = (@m.xd.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.vh) - v(xd.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.vh) - v(xd.t64))*1000
let sl = (v(xd.vl) - v(xd.t63))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
let istr = -i(vrh)
let rdrop = istr*2*1000
let swd = (v(vrefh) - v(xd.t64))*1000
let istrua = istr*1e6
let diua = didi*1e6
if bad > 0
  echo "dc_err_mv = 999"
else
  echo "dc_err_mv = $&worst"
end
if bad > 0
  echo "dc_own_err_mv = 999"
else
  echo "dc_own_err_mv = $&worst_own"
end
echo "ref_drop_mv = $&rdrop"
echo "sw_drop_mv = $&swd"
echo "i_string_ua = $&istrua"
echo "di_ua = $&diua"
echo "sel_drop_mv = $&seld"
* sleep: ref_en low and the bias disabled, code 512
alter ven dc = 0
alter venb dc = $&vv
op
let isr = (abs(i(vrh)) + abs(i(vrl)))*1e6
let isv = abs(i(vdda))*1e6
echo "i_sleep_ref_ua = $&isr"
echo "i_sleep_vdda_ua = $&isv"
rusage all
.endc
.end
