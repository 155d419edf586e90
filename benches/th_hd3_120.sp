fosca_th: third harmonic of the held output, 121.1 MHz full scale, 250 MS/s
* fosca_th with its real load: fosca_array (36 preamp gates on hp/hn), fosca_ladder (taps r0..r17 into the
* array), fosca_bias (vbn, vbp) and fosca_clkgen (phs, phsb from a 250 MHz clk). Coherent sine, 31 cycles
* in 64 samples at 250 MS/s, 0.8 V p-p differential: each side 0.5 V +- 0.2 V from its own 50 ohm source.
* DC first (clk = 0: the generator's only operating point is track): the ladder ends against the follower
* at the reference levels, the held-side common mode against the ladder centre, the DC gain, and the follower
* source's headroom at the top of the range. Then the transient; th_hd3_post.py takes v(hp) - v(hn) at the
* end of each hold (phs's own rising edge) and prints the harmonics of the 64 held samples.
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_preamp.spice
.include ../cells/fosca_array.spice
.param fin={31/64*250e6}
Vdd vdd 0 {vdd}
* each block on its own ideal source at the same {vdd}, so its power is read alone
Vdth vdd_th 0 {vdd}
Vdlad vdd_lad 0 {vdd}
Vdck vdd_ck 0 {vdd}
Vdarr vdd_arr 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vsp sp 0 dc 0.5 sin(0.5 0.2 {fin} 0 0 30)
Vsn sn 0 dc 0.5 sin(0.5 -0.2 {fin} 0 0 30)
Rsp sp vip 50
Rsn sn vin 50
Vrp vrefp 0 0.7125
Vrn vrefn 0 0.2875
Xb vbn vbp vdd 0 fosca_bias
Xck clk phs phsb lclk eqb vdd_ck 0 fosca_clkgen
Xth vip vin phs phsb vbp hp hn vdd_th 0 fosca_th
Xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd_lad 0 fosca_ladder
Xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd_arr 0 fosca_array
* headroom probe: a unit pfet (W=8 L=1 on vbp) with its drain held at v(hp), against one deep in saturation
Etop dtop 0 hp 0 1
Vdpr vdd_pr 0 {vdd}
Vmt dtop dtopm 0
XU1 dtopm vbp vdd_pr vdd_pr sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
Vsat dsat 0 0.6
XU2 dsat vbp vdd_pr vdd_pr sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
.save v(hp) v(hn) v(phs) v(r8) v(r9) v(r0) v(r17) v(vdd) i(vmt) i(vsat) i(vdd) i(vdth) i(vdlad) i(vdck) i(vdarr)
.control
* reference levels: the follower at vrefp/vrefn against the ladder ends (in track, DC)
alter vsp dc=0.7125
alter vsn dc=0.2875
op
let top_err_mv = (v(r17) - v(hp))*1e3
let bot_err_mv = (v(r0) - v(hn))*1e3
print top_err_mv bot_err_mv
* top of the input range (0.7 V on hp's side): source headroom and current compression
alter vsp dc=0.7
alter vsn dc=0.3
op
let follower_src_vds_v = v(vdd) - v(hp)
* unit source with its drain at v(hp) against one at 0.6 V (deep saturation): 1 - ratio is the compression
let src_current_ratio_top = abs(i(vmt)/i(vsat))
let hp_top_v = v(hp)
* saturation voltage of the T/H's own source finger at this point: the headroom budget is Vds >= Vdsat + 50 mV
let follower_src_vdsat_v = abs(@m.xth.xcsp0.msky130_fd_pr__pfet_01v8[vdsat])
let follower_src_margin_v = follower_src_vds_v - follower_src_vdsat_v
print follower_src_vds_v hp_top_v src_current_ratio_top follower_src_vdsat_v follower_src_margin_v
alter vsp dc=0.5
alter vsn dc=0.5
op
* plots: op1 = reference levels, op2 = top of the range, this one (op3) = mid-scale
let dc_gain_g = ((op2.hp - op2.hn) - (v(hp) - v(hn)))/0.4
let track_cm_v = (v(hp) + v(hn))/2
let track_cm_err_mv = ((v(hp) + v(hn))/2 - (v(r8) + v(r9))/2)*1e3
let span_v = v(r17) - v(r0)
print dc_gain_g track_cm_v track_cm_err_mv span_v
tran 5p 277n 0 10p
set wr_singlescale
set wr_vecnames
wrdata th_samples.txt v(hp) v(hn) v(phs) v(r8) v(r9)
let n = length(time)
* mean power over whole clock periods (21 ns to 277 ns = 64 periods), each block
meas tran ib avg i(vdd) from=21n to=277n
meas tran ith avg i(vdth) from=21n to=277n
meas tran ilad avg i(vdlad) from=21n to=277n
meas tran ick avg i(vdck) from=21n to=277n
meas tran iarr avg i(vdarr) from=21n to=277n
let p_bias_mw = -ib*v(vdd)[n-1]*1e3
let p_th_mw = -ith*v(vdd)[n-1]*1e3
let p_ladder_mw = -ilad*v(vdd)[n-1]*1e3
let p_clkgen_mw = -ick*v(vdd)[n-1]*1e3
let p_array_mw = -iarr*v(vdd)[n-1]*1e3
print p_bias_mw p_th_mw p_ladder_mw p_clkgen_mw p_array_mw
.endc
.end
