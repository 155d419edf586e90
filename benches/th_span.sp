th_span: held transfer against the ladder's span and centre, and the taps' kick, in the whole converter
* fosca_core (T/H, ladder, bias, clock generator, array, 31 latches and 2 dummies) at a DC input, clocked as the
* converter runs: supply ramp in 5 ns, the T/H tracks while the bias settles, clk from t0 = 400 ns. The converter
* compares the held differential v(hp) - v(hn) at lclk's rise with the taps; the span r17 - r0 stands for the
* input 17 x 25 mV = 0.425 V. The source (50 ohm a side) holds vid = +0.4 V for six periods, -0.4 V for six,
* then 0 V for six (each change 2 ns after a clk rise, in the hold after lclk or in track); each level is read at
* lclk's rise of its last period (30 ps before its 50 % point). The latches fire on every lclk rise, so the taps carry their kick.
* Prints (design review C3, C4, C1):
*   gain_err_pct   converter gain error: held(+0.4) - held(-0.4) against (0.8/0.425) (r17 - r0), at lclk
*   end_err_p_lsb  input-referred offset of the +0.4 V level from the ladder's line, in LSB (25 mV); _n for -0.4 V
*   cm_err_mv      held common mode at vid = 0 minus the ladder centre (r8 + r9)/2, at lclk (budget 20 mV)
*   cm_err_p_mv    the same at vid = +0.4 V (_n at -0.4 V): the pedestal's common mode over the range
*   kick_rN_mv     largest excursion of tap rN (N = 4, 8, 13) from its value 20 ps before lclk's rise, within
*                  1.5 ns after it, at vid = 0 (the latches split there: both signs of kick); _p at vid = +0.4 V
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice
.include ../cells/fosca_latch.spice
.include ../cells/fosca_core.spice

.param t0=400n per=4n
vdd vdd 0 pwl(0 0 5n {vdd})
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vrefp vrefp 0 dc 0.7125
vrefn vrefn 0 dc 0.2875
* vid in volts as a node; the two sides from 50 ohm around 0.5 V
vvid vidn 0 pwl(0 0.4 {t0+5*per+2n} 0.4 {t0+5*per+2.05n} -0.4 {t0+11*per+2n} -0.4 {t0+11*per+2.05n} 0)
rvid vidn 0 1meg
bip vps 0 v = 0.5 + v(vidn)/2
bin vns 0 v = 0.5 - v(vidn)/2
rsp vps vip 50
rsn vns vin 50
xcore vip vin vrefp vrefn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 fosca_core

.option klu
.save v(xcore.lclk) v(xcore.hp) v(xcore.hn) v(xcore.r0) v(xcore.r17) v(xcore.r8) v(xcore.r9) v(xcore.r4) v(xcore.r13)
.control
tran 10p 474n 0 0.1n
let vq = vecmax(v(xcore.lclk))*0.5
* lclk rises 6, 12 and 18: the last period of each level
meas tran tl1x when v(xcore.lclk)=vq rise=6
meas tran tl2x when v(xcore.lclk)=vq rise=12
meas tran tl3x when v(xcore.lclk)=vq rise=18
* each level is read 30 ps before lclk's 50 % rise, before the latches' kick reaches hp, hn and the taps
let tl1 = tl1x - 30p
let tl2 = tl2x - 30p
let tl3 = tl3x - 30p
meas tran hp1 find v(xcore.hp) at=tl1
meas tran hn1 find v(xcore.hn) at=tl1
meas tran hp2 find v(xcore.hp) at=tl2
meas tran hn2 find v(xcore.hn) at=tl2
meas tran hp3 find v(xcore.hp) at=tl3
meas tran hn3 find v(xcore.hn) at=tl3
meas tran ra1 find v(xcore.r0) at=tl1
meas tran rb1 find v(xcore.r17) at=tl1
meas tran ra2 find v(xcore.r0) at=tl2
meas tran rb2 find v(xcore.r17) at=tl2
meas tran r0_v find v(xcore.r0) at=tl3
meas tran r17_v find v(xcore.r17) at=tl3
meas tran c81 find v(xcore.r8) at=tl1
meas tran c91 find v(xcore.r9) at=tl1
meas tran c82 find v(xcore.r8) at=tl2
meas tran c92 find v(xcore.r9) at=tl2
meas tran c83 find v(xcore.r8) at=tl3
meas tran c93 find v(xcore.r9) at=tl3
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
* the taps' kick around lclk's rise: at vid = +0.4 V (level 1) and at vid = 0 (level 3)
let tb1 = tl1 - 20p
let te1 = tl1 + 1.5n
let tb3 = tl3 - 20p
let te3 = tl3 + 1.5n
meas tran q4a1 find v(xcore.r4) at=tb1
meas tran q4x1 max v(xcore.r4) from=tb1 to=te1
meas tran q4n1 min v(xcore.r4) from=tb1 to=te1
let kick_r4_p_mv = 1e3*((q4x1 - q4n1) + abs((q4x1 - q4a1) - (q4a1 - q4n1)))/2
meas tran q4a3 find v(xcore.r4) at=tb3
meas tran q4x3 max v(xcore.r4) from=tb3 to=te3
meas tran q4n3 min v(xcore.r4) from=tb3 to=te3
let kick_r4_mv = 1e3*((q4x3 - q4n3) + abs((q4x3 - q4a3) - (q4a3 - q4n3)))/2
meas tran q8a1 find v(xcore.r8) at=tb1
meas tran q8x1 max v(xcore.r8) from=tb1 to=te1
meas tran q8n1 min v(xcore.r8) from=tb1 to=te1
let kick_r8_p_mv = 1e3*((q8x1 - q8n1) + abs((q8x1 - q8a1) - (q8a1 - q8n1)))/2
meas tran q8a3 find v(xcore.r8) at=tb3
meas tran q8x3 max v(xcore.r8) from=tb3 to=te3
meas tran q8n3 min v(xcore.r8) from=tb3 to=te3
let kick_r8_mv = 1e3*((q8x3 - q8n3) + abs((q8x3 - q8a3) - (q8a3 - q8n3)))/2
meas tran q13a1 find v(xcore.r13) at=tb1
meas tran q13x1 max v(xcore.r13) from=tb1 to=te1
meas tran q13n1 min v(xcore.r13) from=tb1 to=te1
let kick_r13_p_mv = 1e3*((q13x1 - q13n1) + abs((q13x1 - q13a1) - (q13a1 - q13n1)))/2
meas tran q13a3 find v(xcore.r13) at=tb3
meas tran q13x3 max v(xcore.r13) from=tb3 to=te3
meas tran q13n3 min v(xcore.r13) from=tb3 to=te3
let kick_r13_mv = 1e3*((q13x3 - q13n3) + abs((q13x3 - q13a3) - (q13a3 - q13n3)))/2
print kick_r4_mv kick_r8_mv kick_r13_mv kick_r4_p_mv kick_r8_p_mv kick_r13_p_mv
.endc
.end
