fosca_array bench: DC transfer of the preamplifier array with ladder and bias, ring closed and opened
* Held inputs from ideal sources that follow the ladder's own transfer, so vid is the converter's input:
*   hp, hn = (r0 + r17)/2 +- (vid/2)(r17 - r0)/0.425.  No latches; the array carries its own dummy loads.
* Prints (met or not): the 31 crossings x<k>_mv and errors err<k>_lsb against (k - 16) x 25 mV, end-threshold
* errors with and without the termination, systematic DNL/INL, gain at every latch input, output common
* mode, tail headroom at the lowest tap, averaging factor F, array supply power, output R and C at a latch
* input, and the settling time of a full-scale step.
* Definitions: crossings by sign count and linear interpolation of d_k = v(op_k) - v(on_k) on the 1 mV grid of a slow ramp (section 1)
* (no meas: a crossing not bracketed prints x = 1e6 mV, err ~ 4e4 LSB, gain 0); crossings_extra counts sign
* changes beyond one per output (0 = monotonic). DNL/INL against the line through x1 and x31, as the trip
* row. gain<k>: slope of d_k over vid at its crossing; gain_res_min: least slope within +-1 LSB of each
* crossing. cm_min_v/cm_max_v: over all 31 latch inputs and the whole sweep. F: section 3.
* Its post (benches/array_loads.py) prints the loads that the netlist's capacitors hang on ap0, an0, ap17, an17,
* op1/on1 (odd) and op2/on2 (even), to ground and couplings, in fF: load_<node>_ff on the extraction,
* load_<node>_schematic_ff with --schematic (design review D3).
.include ../cells/fosca_bias.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice
.include fosca_array_variants.spice

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddv vddv 0 {vdd}
* eqb: equalisers off (vdd) for the DC sweeps; in the transient on until the step at 0.1 ns, as in track
veqb eqb 0 dc {vdd} pwl(0 0 100p 0 120p {vdd})
vrefp vrefp 0 0.7125
vrefn vrefn 0 0.2875
xbias vbn vbp vdd 0 fosca_bias
xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd 0 fosca_ladder
* vid: DC sweep value; in the transient a full-scale step -0.4 -> +0.4 V in 20 ps at t = 0.1 ns (hold start)
vvid vid 0 dc 0 pwl(0 -0.4 100p -0.4 120p 0.4)
* cmo: the held common mode's offset from the ladder centre, 0 but in section 2b
vcmo cmo 0 dc 0
bhp hp 0 v = (v(r0)+v(r17))/2 + v(cmo) + v(vid)/2*(v(r17)-v(r0))/0.425
bhn hn 0 v = (v(r0)+v(r17))/2 + v(cmo) - v(vid)/2*(v(r17)-v(r0))/0.425
xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdda 0 fosca_array
* the bench's variants (benches/fosca_array_variants.spice, generated with the product): the ring opened, and the
* product with 1 mV added in preamp 8's ip; their own supply, so i(vdda) is the product's alone
xarro hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb opo0 ono0 opo1 ono1 opo2 ono2 opo3 ono3 opo4 ono4 opo5 ono5 opo6 ono6 opo7 ono7 opo8 ono8 opo9 ono9 opo10 ono10 opo11 ono11 opo12 ono12 opo13 ono13 opo14 ono14 opo15 ono15 opo16 ono16 opo17 ono17 opo18 ono18 opo19 ono19 opo20 ono20 opo21 ono21 opo22 ono22 opo23 ono23 opo24 ono24 opo25 ono25 opo26 ono26 opo27 ono27 opo28 ono28 opo29 ono29 opo30 ono30 opo31 ono31 opo32 ono32 vddv 0 fosca_array_open
xarrf hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb opf0 onf0 opf1 onf1 opf2 onf2 opf3 onf3 opf4 onf4 opf5 onf5 opf6 onf6 opf7 onf7 opf8 onf8 opf9 onf9 opf10 onf10 opf11 onf11 opf12 onf12 opf13 onf13 opf14 onf14 opf15 onf15 opf16 onf16 opf17 onf17 opf18 onf18 opf19 onf19 opf20 onf20 opf21 onf21 opf22 onf22 opf23 onf23 opf24 onf24 opf25 onf25 opf26 onf26 opf27 onf27 opf28 onf28 opf29 onf29 opf30 onf30 opf31 onf31 opf32 onf32 vddv 0 fosca_array_f
* AC test current into the mid latch input (k = 16) for its output impedance; 0 at DC
itst 0 op16 dc 0 ac 1

.option interp
.control
set noaskquit
save v(vid) v(vdda) v(opo1) v(ono1) v(opo2) v(ono2) v(opo30) v(ono30) v(opo31) v(ono31) v(opf13) v(onf13) v(opf14) v(onf14) v(opf15) v(onf15) v(opf16) v(onf16) v(opf17) v(onf17) v(op0) v(on0) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18) v(op19) v(on19) v(op20) v(on20) v(op21) v(on21) v(op22) v(on22) v(op23) v(on23) v(op24) v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29) v(op30) v(on30) v(op31) v(on31) v(op32) v(on32) v(r0) v(r17) v(vbn) i(vdda)
let lsb = 0.025
let nk = 31

* ---- 1. the sweep, ring closed (the product) -------------------------------------------------
* A slow transient ramp in place of a .dc, whose every point needed dynamic gmin stepping (three arrays: over 40 min):
* 0.2 mV/ns, so the array (R_out C about 0.4 ns) lags the ramp by about 0.1 mV, the same at every latch input;
* interp puts the points on the 1 mV grid of the ramp (5 ns).
alter vvid dc=-0.45
alter @vvid[pwl] = [ 0 -0.45 4.5u 0.45 ]
tran 5n 4.5u 0 5n
set pmain = $curplot
let vdd_v = v(vdda)[0]
let vv = v(vid)
let n = length(vv)
let iv = vector(n)
let step = vv[1] - vv[0]
let g_lad = (v(r17)[0] - v(r0)[0])/0.425
let r0_v = v(r0)[0]
let r17_v = v(r17)[0]
print g_lad r0_v r17_v
let xk = vector(33)*0
let gk = vector(33)*0
let gres = vector(33)*0
let extra = 0
let cmlo = 10
let cmhi = -10
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d = v(op$k) - v(on$k)
  let cm = (v(op$k) + v(on$k))/2
  let cmlo = min(cmlo, vecmin(cm))
  let cmhi = max(cmhi, vecmax(cm))
  let neg = d lt 0
  let nneg = mean(neg)*n
  let chg = mean(abs(neg[1,n-1] - neg[0,n-2]))*(n-1)
  let extra = extra + abs(chg - 1)
  if (nneg gt 0.5) & (nneg lt n - 0.5)
    let i1 = nneg
    let i0 = nneg - 1
    let x = vv[i0] - d[i0]*step/(d[i1] - d[i0])
    let xk[$k] = x
    let gk[$k] = (d[i1] - d[i0])/step
    let w0 = max(i0 - 25, 0)
    let w1 = min(i1 + 25, n - 1)
    let dd = deriv(d)/deriv(vv)
    let gres[$k] = vecmin(dd[w0,w1])
  else
    let xk[$k] = 1e3
    let gk[$k] = 0
    let gres[$k] = 0
  end
  let xmv = xk[$k]*1e3
  let err = (xk[$k] - ($k - 16)*lsb)/lsb
  echo x{$k}_mv = $&xmv
  echo err{$k}_lsb = $&err
  let gg = gk[$k]
  echo "gain$k = $&gg"
end
let crossings_extra = extra
print crossings_extra
let errv = (xk - (vector(33) - 16)*lsb)/lsb
let end_err_lsb = max(max(abs(errv[1]), abs(errv[2])), max(abs(errv[30]), abs(errv[31])))
let errmax_lsb = vecmax(abs(errv[1,31]))
print end_err_lsb errmax_lsb
let lsbm = (xk[31] - xk[1])/30
let dnl = (xk[2,31] - xk[1,30])/lsbm - 1
let inl = (xk[1,31] - xk[1] - (vector(31))*lsbm)/lsbm
let dnl_sys_lsb = vecmax(abs(dnl))
let inl_sys_lsb = vecmax(abs(inl))
print dnl_sys_lsb inl_sys_lsb
let gain_min = vecmin(gk[1,31])
let gain_res_min = vecmin(gres[1,31])
print gain_min gain_res_min
let cm_min_v = cmlo
let cm_max_v = cmhi
print cm_min_v cm_max_v
let i_0 = (n - 1)/2
let ia = i(vdda)
let array_power_mw = -ia[i_0]*vdd_v*1e3
let preamp_ma = -ia[i_0]/18*1e3
print array_power_mw preamp_ma
let vbn_v = v(vbn)[i_0]
print vbn_v
let xclosed = xk

* ---- 2. the same sweep, ring opened (fosca_array_open: no closing R_A, no R_T) -------------------
let xo = vector(33)*0
foreach k 1 2 30 31
  let d = v(opo$k) - v(ono$k)
  let neg = d lt 0
  let nneg = mean(neg)*n
  if (nneg gt 0.5) & (nneg lt n - 0.5)
    let xo[$k] = vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1])
  else
    let xo[$k] = 1e3
  end
  let err = (xo[$k] - ($k - 16)*lsb)/lsb
  echo err{$k}_open_lsb = $&err
end
let erro = (xo - (vector(33) - 16)*lsb)/lsb
let end_err_open_lsb = max(max(abs(erro[1]), abs(erro[2])), max(abs(erro[30]), abs(erro[31])))
print end_err_open_lsb

* ---- 2b. end thresholds with the held common mode 11 mV below the ladder centre (design review C4) ----------
* -11 mV: the held CM minus the ladder centre that the th_span bench measured at ff (-6 / -9 mV at ss / tt), the worst.
* Each window's crossings are kept as control-language strings: a vector belongs to the plot that made it.
alter vcmo dc=-0.011
alter vvid dc=-0.40
alter @vvid[pwl] = [ 0 -0.40 350n -0.33 ]
tran 1n 350n 0 1n
let vv = v(vid)
let n = length(vv)
let step = vv[1] - vv[0]
let d = v(op1) - v(on1)
let nneg = mean(d lt 0)*n
let x = 1e3
if (nneg gt 0.5) & (nneg lt n - 0.5)
  let x = vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1])
end
let e1 = (x - (-0.375))/0.025
echo err1_cm_lsb = $&e1
set ec1 = "$&e1"
let d = v(op2) - v(on2)
let nneg = mean(d lt 0)*n
let x = 1e3
if (nneg gt 0.5) & (nneg lt n - 0.5)
  let x = vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1])
end
let e2 = (x - (-0.35))/0.025
echo err2_cm_lsb = $&e2
set ec2 = "$&e2"
alter vvid dc=0.33
alter @vvid[pwl] = [ 0 0.33 350n 0.40 ]
tran 1n 350n 0 1n
let vv = v(vid)
let n = length(vv)
let step = vv[1] - vv[0]
let d = v(op30) - v(on30)
let nneg = mean(d lt 0)*n
let x = 1e3
if (nneg gt 0.5) & (nneg lt n - 0.5)
  let x = vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1])
end
let e30 = (x - (0.35))/0.025
echo err30_cm_lsb = $&e30
set ec30 = "$&e30"
let d = v(op31) - v(on31)
let nneg = mean(d lt 0)*n
let x = 1e3
if (nneg gt 0.5) & (nneg lt n - 0.5)
  let x = vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1])
end
let e31 = (x - (0.375))/0.025
echo err31_cm_lsb = $&e31
set ec31 = "$&e31"
alter vcmo dc=0
let end_err_cm_lsb = max(max(abs($ec1), abs($ec2)), max(abs($ec30), abs($ec31)))
print end_err_cm_lsb

* ---- 3. averaging factor F: fosca_array_f carries 1 mV in preamp 8's ip (k = 15); a 0.2 mV ramp of both (its lag and the grid's interpolation error are common to the two) -----
* Preamp 8 alone would move its threshold by 1 mV / g_lad at the input; F = that / the largest shift
* seen at a latch input (k = 13..17). A crossing not bracketed by the window prints as 1e3 (sentinel).
alter vvid dc=-0.09
alter @vvid[pwl] = [ 0 -0.09 650n 0.04 ]
tran 1n 650n 0 1n
let vf = v(vid)
let nf = length(vf)
let sf = vf[1] - vf[0]
let shmax = 0
foreach k 13 14 15 16 17
  let d = v(op$k) - v(on$k)
  let nneg = mean(d lt 0)*nf
  let x0 = 1e3
  if (nneg gt 0.5) & (nneg lt nf - 0.5)
    let x0 = vf[nneg-1] - d[nneg-1]*sf/(d[nneg] - d[nneg-1])
  end
  let d = v(opf$k) - v(onf$k)
  let nneg = mean(d lt 0)*nf
  let x1 = 2e3
  if (nneg gt 0.5) & (nneg lt nf - 0.5)
    let x1 = vf[nneg-1] - d[nneg-1]*sf/(d[nneg] - d[nneg-1])
  end
  let shmax = max(shmax, abs(x1 - x0))
end
let shift_uv = shmax*1e6
let avg_factor = (1e-3/{$pmain}.g_lad)/shmax
print shift_uv avg_factor

* ---- 4. tail headroom at the lowest tap: pair A of p = 0 at its balance, pair B of p = 17 at its --
* Read on the open-ring variant's preamps (schematic devices whatever the product is): the tail's Vds is set by the
* pair's Vgs at the tap's level, which the ring's closing resistors do not move; the product's devices lose their
* names in an extraction.
* tail_margin_mv = Vds - (Vdsat + 50 mV) of the worse of the two tails (budget: >= 0 at ss).
alter vvid dc=-0.425
op
let ma = @m.xarro.xp0.xta.msky130_fd_pr__nfet_01v8[vds] - @m.xarro.xp0.xta.msky130_fd_pr__nfet_01v8[vdsat]
set ma = "$&ma"
alter vvid dc=0.425
op
let mb = @m.xarro.xp17.xtb.msky130_fd_pr__nfet_01v8[vds] - @m.xarro.xp17.xtb.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vdsat_mv = @m.xarro.xp17.xtb.msky130_fd_pr__nfet_01v8[vdsat]*1e3
print tail_vdsat_mv
let tail_margin_mv = (min($ma, mb) - 0.05)*1e3
let tail_vds_minus_vdsat_mv = min($ma, mb)*1e3
print tail_vds_minus_vdsat_mv tail_margin_mv

* ---- 5. output impedance at the mid latch input (k = 16, vid = 0) ----------------------------
alter vvid dc=0
ac dec 20 1e6 1e11
let zm = abs(v(op16))
let rout_kohm = zm[0]/1e3
let nz = length(zm)
let above = mean(zm gt zm[0]/sqrt(2))*nz
let f3 = frequency[above]
let cout_ff = 1/(2*pi*real(f3)*zm[0])*1e15
let tau_ps = zm[0]*cout_ff*1e-3
print rout_kohm cout_ff tau_ps

* ---- 6. settling: full-scale step -0.4 -> +0.4 V at 0.1 ns (ideal held inputs: the array alone) ----
* settle<k>_ns: time from the step until |d_k - d_k(end)| stays below 0.1 LSB x gain<k> (input-referred).
* settle_ns: worst over all 31 (conservative: most end saturated, where the gain is not the crossing's);
* settle_lin_ns: worst over the latches whose threshold lies within 2 LSB of the final input (k = 30, 31),
* whose outputs end in their linear range, where 0.1 LSB input-referred is what a decision sees.
alter @vvid[pwl] = [ 0 -0.4 100p -0.4 120p 0.4 ]
tran 2p 2.6n 0 2p
let ntr = length(time)
let itr = vector(ntr)
let tw = 0
let twl = 0
let lsb = 0.025
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d = v(op$k) - v(on$k)
  let bad = abs(d - d[ntr-1]) gt 0.1*lsb*{$pmain}.gk[$k]
  let ilast = vecmax(itr*bad)
  let tk = time[min(ilast + 1, ntr - 1)] - 100p
  let tw = max(tw, tk)
  if $k ge 30
    let twl = max(twl, tk)
  end
  let tkn = tk*1e9
  echo settle{$k}_ns = $&tkn
end
let settle_ns = tw*1e9
let settle_lin_ns = twl*1e9
print settle_ns settle_lin_ns
.endc
.end
