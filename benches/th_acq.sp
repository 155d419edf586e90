th_acq: acquisition of a full-scale step by fosca_th
* fosca_th with its real load (fosca_array, fosca_ladder, fosca_bias) and the real fosca_clkgen. The input
* steps full scale (vip 0.3 -> 0.7 V, vin 0.7 -> 0.3 V, 50 ohm per side, 50 ps edges) while the T/H holds,
* so the step meets the switch when track starts (phs rises, 4th period). Every figure is the distance of the
* differential hold node v(holdp) - v(holdn) from the source's differential v(sp) - v(sn) (+0.4 V after the
* step), which the hold node reaches once the follower has settled and no current flows in the 50 ohm:
*   acq_err_mv      0.7 ns after phs rises through 10 % of vdd (budget 0.1 LSB = 2.5 mV)
*   acq_err_1ns_mv  1.0 ns after the same instant
*   acq_end_mv      at the end of track, when phs starts to fall (97 % of vdd; the switch is still fully on and the
*                   pedestal is not counted): the error that the sampling instant keeps
*   track_window_ns from phs rising through 10 % to phs falling through 97 % of vdd
* The hold node after the sampling instant (design review C5): the same differential hold node read when phs has
* fallen through 10 % of vdd (switch off) and at lclk's rise, for the sample that took the step (5th hold) and
* for the next one (6th hold, same input, no step). The step's trace at each instant is the difference:
*   hold_step_s_mv  after the sampling instant (acquisition left over, and the pedestal's share of it)
*   hold_step_l_mv  at lclk's rise, what the latches compare; hold_c5_mv = the growth from one to the other
*                   (the rising follower's recovery coupled through its Cgs onto the floating hold node)
*   hold_c5_lsb     hold_step_l_mv in LSB (25 mV; the hold node is at the input's scale)
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_preamp.spice
.include ../cells/fosca_array.spice
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vsp sp 0 pwl(0 0.3 14n 0.3 14.05n 0.7)
Vsn sn 0 pwl(0 0.7 14n 0.7 14.05n 0.3)
Rsp sp vip 50
Rsn sn vin 50
Vrp vrefp 0 0.7125
Vrn vrefn 0 0.2875
Xb vbn vbp vdd 0 fosca_bias
Xck clk phs phsb lclk eqb vdd 0 fosca_clkgen
Xth vip vin phs phsb vbp hp hn vdd 0 fosca_th
Xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd 0 fosca_ladder
Xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd 0 fosca_array
.save v(lclk) v(phs) v(xth.holdp) v(xth.holdn) v(sp) v(sn) v(hp) v(hn)
.control
tran 2p 24n 0 5p
* phs crossings of the 4th track (one rise and one fall a period: counted edges cannot slip)
let vq = vecmax(v(phs))*0.1
let vq9 = vecmax(v(phs))*0.97
let vq5 = vecmax(v(phs))*0.5
meas tran tstart when v(phs)=vq rise=4
* end of track: phs leaving 97 % of vdd on the edge whose 50 % crossing is the 5th fall (searched from 100 ps
* before it, so a small dip of phs elsewhere cannot be taken for it)
meas tran tmid when v(phs)=vq5 fall=5
let tfrom = tmid - 100e-12
meas tran tend when v(phs)=vq9 td=$&tfrom fall=1
let t07 = tstart + 0.7e-9
let t10 = tstart + 1.0e-9
meas tran vh07 find v(xth.holdp) at=t07
meas tran vl07 find v(xth.holdn) at=t07
meas tran vs07 find v(sp) at=t07
meas tran vn07 find v(sn) at=t07
meas tran vh10 find v(xth.holdp) at=t10
meas tran vl10 find v(xth.holdn) at=t10
meas tran vs10 find v(sp) at=t10
meas tran vn10 find v(sn) at=t10
meas tran vhend find v(xth.holdp) at=tend
meas tran vlend find v(xth.holdn) at=tend
meas tran vsend find v(sp) at=tend
meas tran vnend find v(sn) at=tend
let acq_err_mv = abs((vh07 - vl07) - (vs07 - vn07))*1e3
let acq_err_1ns_mv = abs((vh10 - vl10) - (vs10 - vn10))*1e3
let acq_end_mv = abs((vhend - vlend) - (vsend - vnend))*1e3
let track_window_ns = (tend - tstart)*1e9
print acq_err_mv acq_err_1ns_mv acq_end_mv track_window_ns
let vl5 = vecmax(v(lclk))*0.5
meas tran ts5 when v(phs)=vq fall=5
meas tran ts6 when v(phs)=vq fall=6
meas tran tl5 when v(lclk)=vl5 rise=5
meas tran tl6 when v(lclk)=vl5 rise=6
meas tran hps5 find v(xth.holdp) at=ts5
meas tran hns5 find v(xth.holdn) at=ts5
meas tran hps6 find v(xth.holdp) at=ts6
meas tran hns6 find v(xth.holdn) at=ts6
meas tran hpl5 find v(xth.holdp) at=tl5
meas tran hnl5 find v(xth.holdn) at=tl5
meas tran hpl6 find v(xth.holdp) at=tl6
meas tran hnl6 find v(xth.holdn) at=tl6
let hold_step_s_mv = ((hps5 - hns5) - (hps6 - hns6))*1e3
let hold_step_l_mv = ((hpl5 - hnl5) - (hpl6 - hnl6))*1e3
let hold_c5_mv = hold_step_l_mv - hold_step_s_mv
let hold_c5_lsb = abs(hold_step_l_mv)/25
print hold_step_s_mv hold_step_l_mv hold_c5_mv hold_c5_lsb
.endc
.end
