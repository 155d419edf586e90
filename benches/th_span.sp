th_span: held transfer of fosca_th against the ladder's span and centre, clocked
* fosca_th with its real load (fosca_array, fosca_ladder, fosca_bias) and the real fosca_clkgen, as in th_acq.
* The converter compares the held differential v(hp) - v(hn) at lclk's rise with the taps: the ladder's span
* r17 - r0 stands for the input 17 x 25 mV = 0.425 V. The source holds vid = +0.4 V for four periods, -0.4 V
* for four, then 0 V for four (each change during a hold, after lclk); each level is read at lclk's rise of its
* last period. DC operating points in track (clk = 0) at +-0.4 V give the tracked transfer beside it.
* Prints (design review C3, C4):
*   gain_err_pct     converter gain error: held(+0.4) - held(-0.4) against (0.8/0.425) (r17 - r0), at lclk
*   gain_err_trk_pct the same with the tracked (DC, in track) outputs: the ladder's own error, pedestal apart
*   end_err_p_lsb    input-referred offset of the +0.4 V level from the ladder's line, in LSB (25 mV); _n for -0.4 V
*   cm_err_trk_mv    the same in track (DC, vid = 0): the part that is not the switch's pedestal
*   cm_err_mv        held common mode at vid = 0 minus the ladder centre (r8 + r9)/2, at lclk (budget 20 mV)
*   cm_err_p_mv      the same at vid = +0.4 V (_n at -0.4 V): the pedestal's common mode over the range
*   r0_v, r17_v      the ladder's ends at lclk of the last level
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_preamp.spice
.include ../cells/fosca_array.spice
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vsp sp 0 pwl(0 0.7 14.8n 0.7 14.85n 0.3 30.8n 0.3 30.85n 0.5)
Vsn sn 0 pwl(0 0.3 14.8n 0.3 14.85n 0.7 30.8n 0.7 30.85n 0.5)
Rsp sp vip 50
Rsn sn vin 50
Vrp vrefp 0 0.7125
Vrn vrefn 0 0.2875
Xb vbn vbp vdd 0 fosca_bias
Xck clk phs phsb lclk vdd 0 fosca_clkgen
Xth vip vin phs phsb vbp hp hn vdd 0 fosca_th
Xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd 0 fosca_ladder
Xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd 0 fosca_array
.save v(lclk) v(hp) v(hn) v(r0) v(r17) v(r8) v(r9)
.control
* tracked transfer: DC in track (the clock generator's only operating point with clk = 0)
alter vsp dc=0.7
alter vsn dc=0.3
op
let tp = v(hp) - v(hn)
let tspan = v(r17) - v(r0)
alter vsp dc=0.3
alter vsn dc=0.7
op
let tn = v(hp) - v(hn)
let gain_err_trk_pct = ((op1.tp - tn)/((0.8/0.425)*op1.tspan) - 1)*100
print gain_err_trk_pct
alter vsp dc=0.5
alter vsn dc=0.5
op
let cm_err_trk_mv = ((v(hp) + v(hn))/2 - (v(r8) + v(r9))/2)*1e3
print cm_err_trk_mv
tran 5p 47n 0 10p
let vq = vecmax(v(lclk))*0.5
* lclk rises 4, 8 and 12: the last period of each level
meas tran tl1 when v(lclk)=vq rise=4
meas tran tl2 when v(lclk)=vq rise=8
meas tran tl3 when v(lclk)=vq rise=12
meas tran hp1 find v(hp) at=tl1
meas tran hn1 find v(hn) at=tl1
meas tran hp2 find v(hp) at=tl2
meas tran hn2 find v(hn) at=tl2
meas tran hp3 find v(hp) at=tl3
meas tran hn3 find v(hn) at=tl3
meas tran ra1 find v(r0) at=tl1
meas tran rb1 find v(r17) at=tl1
meas tran ra2 find v(r0) at=tl2
meas tran rb2 find v(r17) at=tl2
meas tran r0_v find v(r0) at=tl3
meas tran r17_v find v(r17) at=tl3
meas tran c81 find v(r8) at=tl1
meas tran c91 find v(r9) at=tl1
meas tran c82 find v(r8) at=tl2
meas tran c92 find v(r9) at=tl2
meas tran c83 find v(r8) at=tl3
meas tran c93 find v(r9) at=tl3
let span = ((rb1 - ra1) + (rb2 - ra2))/2
let gain_err_pct = ((hp1 - hn1) - (hp2 - hn2))/((0.8/0.425)*span)*100 - 100
* input-referred position of each held level on the ladder's line (span stands for 0.425 V)
let end_err_p_lsb = ((hp1 - hn1)/(rb1 - ra1)*0.425 - 0.4)/0.025
let end_err_n_lsb = ((hp2 - hn2)/(rb2 - ra2)*0.425 + 0.4)/0.025
let cm_err_p_mv = ((hp1 + hn1)/2 - (c81 + c91)/2)*1e3
let cm_err_n_mv = ((hp2 + hn2)/2 - (c82 + c92)/2)*1e3
let cm_err_mv = ((hp3 + hn3)/2 - (c83 + c93)/2)*1e3
let held_mid_mv = (hp3 - hn3)*1e3
print gain_err_pct end_err_p_lsb end_err_n_lsb cm_err_mv cm_err_p_mv cm_err_n_mv held_mid_mv r0_v r17_v
.endc
.end
