fosca-flash noise bench: input-referred noise of the chain to the mid-scale latch input, .noise plus kT/C
* Method (architecture, section "Benches"; design review R4): the T/H in track (phs = vdd, phsb = 0 as DC),
* input at mid-scale (vid = 0). The .op is checked first: each hold node equals its input within 5 mV and the
* mid-scale latch input (k = 16, threshold 0 V) sits at 0 V differential. Then .noise from the input to
* v(op16, on16), integrated from 1 kHz to 20 GHz, referred to the input by the DC gain of the same path, plus
* 2kT/C of the two hold capacitors (the switch and source noise sampled on C_H is then counted twice, in the
* track-mode .noise and in kT/C: conservative). One res_high_po contributor is printed to show that the
* poly resistors make noise. No KLU here (it breaks .noise).
* Prints: hold_err_p_mv, hold_err_n_mv, mid_diff_mv, gain_dc, vout_uv (integrated output noise),
* vn_chain_mv (referred to the input), vn_ktc_mv, vn_mv (the row's figure), temp_c, ch_ff, rlad_uv (the output-referred
* integrated noise of one res_high_po strip of the ladder beside the mid tap, xlad.xr8a; the array is simulated as its
* extraction, whose devices lose their schematic names).
.include ../cells/fosca_bias.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice

vdd vdd 0 {vdd}
vphs phs 0 {vdd}
vphsb phsb 0 0
veqb eqb 0 {vdd} $ the array's equalisers off, as in hold (in track they would short the outputs the noise is read at)
vrefp vrefp 0 0.7125
vrefn vrefn 0 0.2875
* The differential input: vid (ac 1) split into two sides around 0.5 V, each from 50 ohm.
vid vidn 0 dc 0 ac 1
eip vps 0 vcm_in 0 1
ein vns 0 vcm_in 0 1
vcm vcm_in 0 dc 0.5
eipd vip_s vps vidn 0 0.5
eind vin_s vns vidn 0 -0.5
rsp vip_s vip 50
rsn vin_s vin 50
* The temperature of the run, as a node, for kT/C.
btemp tnode 0 v = temper
rtemp tnode 0 1meg
xbias vbn vbp vdd 0 fosca_bias
xth vip vin phs phsb vbp hp hn vdd 0 fosca_th
xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd 0 fosca_ladder
xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd 0 fosca_array
* C_H of fosca_th: cap_mim_m3_1 w = l = 21.2 um, C = ca (w + dw)(l + dw) with the kit's corner values.
.param ch = {sw_cap_mim_ca*(21.2 + sw_cap_mim_dw*1e6)*(21.2 + sw_cap_mim_dw*1e6)}
.param chf = {ch*1e15}
vchf chf 0 dc {chf}
rchf chf 0 1meg

.control
op
let hold_err_p_mv = 1e3*(v(xth.holdp) - v(vip))
let hold_err_n_mv = 1e3*(v(xth.holdn) - v(vin))
let mid_diff_mv = 1e3*(v(op16) - v(on16))
let temp_c = v(tnode)
let ch_ff = v(chf)
print hold_err_p_mv hold_err_n_mv mid_diff_mv temp_c ch_ff
* DC gain of the same path: a +-0.5 mV sweep around mid-scale.
dc vid -0.0005 0.0005 0.0005
let gain_dc = (v(op16)[2] - v(on16)[2] - v(op16)[0] + v(on16)[0])/0.001
print gain_dc
noise v(op16, on16) vid dec 20 1k 20G 1
setplot noise2
let vout_uv = 1e6*onoise_total
* one res_high_po contributor (a ladder strip beside the mid tap: the ladder stays schematic, the array is extracted)
let rlad_uv = 1e6*noise2.onoise_total_r.xlad.xr8a.rbody
let vn_chain_mv = 1e3*onoise_total/abs(dc1.gain_dc)
let kelvin = op1.temp_c + 273.15
let vn_ktc_mv = 1e3*sqrt(2*1.380649e-23*kelvin/(op1.ch_ff*1e-15))
let vn_mv = sqrt(vn_chain_mv^2 + vn_ktc_mv^2)
print vout_uv rlad_uv vn_chain_mv vn_ktc_mv vn_mv
.endc
.end
