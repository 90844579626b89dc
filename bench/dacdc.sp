RINDA DAC DC bench: error at codes 0 15 16 511 512 1008 1023 and the drive-budget terms
* One operating point a code. The DAC holds no state, so an operating point that falls back
* to a transient still settles to the same answer, and each is checked for a sane output.

* supplies, references through 2 ohm, enables
Vdda vdda 0 {vdd}
Vrh vrhs 0 4.2
Rrh vrhs vrefh 2
Vrl vrls 0 0.3
Rrl vrls vrefl 2
Ven ens 0 {vdd}
Renb ens ren 1k
Venb enbs 0 0
Renbb enbs renb 1k
Vddb vddb 0 {vdd}
Xb ren renb vddb 0 vbn vbp rinda_bias

* the DAC, bit lines at VDDA levels through 1 kohm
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t1))*1000
let sl = (v(xd.xcore.vl) - v(vrefl))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t1))*1000
let sl = (v(xd.xcore.vl) - v(vrefl))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t2))*1000
let sl = (v(xd.xcore.vl) - v(xd.xcore.t1))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t32))*1000
let sl = (v(xd.xcore.vl) - v(xd.xcore.t31))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t33))*1000
let sl = (v(xd.xcore.vl) - v(xd.xcore.t32))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t64))*1000
let sl = (v(xd.xcore.vl) - v(xd.xcore.t63))*1000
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
let irep = (@m.xd.xcore.xmrc0.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xd.xcore.xmrc3.msky130_fd_pr__pfet_g5v0d10v5[id])
let isub = 16*(v(xd.xcore.vh) - v(xd.xcore.vl))*irep/(v(xd.p_top) - v(xd.p_bot))
let dih = @m.xd.xcore.xmcp.msky130_fd_pr__pfet_g5v0d10v5[id] - isub
let dil = @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xd.xcore.xmcn.msky130_fd_pr__nfet_g5v0d10v5[isub] - isub
if abs(dih) > abs(didi)
  let didi = dih
end
if abs(dil) > abs(didi)
  let didi = dil
end
let sh = (v(xd.xcore.vh) - v(xd.xcore.t64))*1000
let sl = (v(xd.xcore.vl) - v(xd.xcore.t63))*1000
if abs(sh) > abs(seld)
  let seld = sh
end
if abs(sl) > abs(seld)
  let seld = sl
end
let istr = -i(vrh)
let rdrop = istr*2*1000
let swd = (v(vrefh) - v(xd.xcore.t64))*1000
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
rusage all
.endc
.end
