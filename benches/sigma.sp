fosca sigma bench: threshold sigma of the array and ladder under mismatch, split by source
* Run with samples (signoff sim signoff/fosca_flash.toml sigma --corner tt --samples 10): each sample is one mismatch
* draw of bias, ladder and array. Held inputs from ideal sources that follow the ladder's own transfer, as in the array
* bench, so vid is the converter's input and the T/H is left out (its offset is common to all thresholds).
* Prints per sample, in mV at the converter input:
*   x<k>_mv     the DC zero crossing of latch input k (array with its mismatch, ladder with its own), 1 mV grid of a slow
*               transient ramp (0.2 mV/ns: the array lags it by ~0.1 mV, alike at every k; a .dc needed gmin stepping at every point),
*               linear interpolation; 1e6 when not bracketed (sentinel, never a pass);
*   tap<k>_mv   the threshold that the taps alone set for odd k = 2p - 1, (r_p - r_(17-p)) / g_lad, against ideal
*               (k - 16) x 25 mV: the ladder's share before the array's averaging;
*   g16         the array's gain at latch input 16 (to refer the latch's offset to the input).
* scripts/sigma_split.py reads each sample's run.log and prints the split: sigma of the crossings
* across samples (every source in the array and ladder), of the tap thresholds (resistors and end followers), the
* preamps' share by difference in quadrature, and the latch bench's offset sigma over the least gain.
.include ../cells/fosca_bias.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice

vdd vdd 0 {vdd}
veqb eqb 0 {vdd}
vrefp vrefp 0 0.7125
vrefn vrefn 0 0.2875
xbias vbn vbp vdd 0 fosca_bias
xlad vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd 0 fosca_ladder
vvid vid 0 dc 0 pwl(0 0 1n 0)
bhp hp 0 v = (v(r0)+v(r17))/2 + v(vid)/2*(v(r17)-v(r0))/0.425
bhn hn 0 v = (v(r0)+v(r17))/2 - v(vid)/2*(v(r17)-v(r0))/0.425
xarr hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn eqb op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd 0 fosca_array

.option interp
.control
set noaskquit
save v(vid) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) v(op14) v(on14) v(op15) v(on15) v(op16) v(on16) v(op17) v(on17) v(op18) v(on18) v(op19) v(on19) v(op20) v(on20) v(op21) v(on21) v(op22) v(on22) v(op23) v(on23) v(op24) v(on24) v(op25) v(on25) v(op26) v(on26) v(op27) v(on27) v(op28) v(on28) v(op29) v(on29) v(op30) v(on30) v(op31) v(on31) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16) v(r17)
op
let g_lad = (v(r17) - v(r0))/0.425
let tap1_mv = (v(r1) - v(r16))/g_lad*1e3 - (-15)*25
let tap3_mv = (v(r2) - v(r15))/g_lad*1e3 - (-13)*25
let tap5_mv = (v(r3) - v(r14))/g_lad*1e3 - (-11)*25
let tap7_mv = (v(r4) - v(r13))/g_lad*1e3 - (-9)*25
let tap9_mv = (v(r5) - v(r12))/g_lad*1e3 - (-7)*25
let tap11_mv = (v(r6) - v(r11))/g_lad*1e3 - (-5)*25
let tap13_mv = (v(r7) - v(r10))/g_lad*1e3 - (-3)*25
let tap15_mv = (v(r8) - v(r9))/g_lad*1e3 - (-1)*25
let tap17_mv = (v(r9) - v(r8))/g_lad*1e3 - (1)*25
let tap19_mv = (v(r10) - v(r7))/g_lad*1e3 - (3)*25
let tap21_mv = (v(r11) - v(r6))/g_lad*1e3 - (5)*25
let tap23_mv = (v(r12) - v(r5))/g_lad*1e3 - (7)*25
let tap25_mv = (v(r13) - v(r4))/g_lad*1e3 - (9)*25
let tap27_mv = (v(r14) - v(r3))/g_lad*1e3 - (11)*25
let tap29_mv = (v(r15) - v(r2))/g_lad*1e3 - (13)*25
let tap31_mv = (v(r16) - v(r1))/g_lad*1e3 - (15)*25
print tap1_mv tap3_mv tap5_mv tap7_mv tap9_mv tap11_mv tap13_mv tap15_mv tap17_mv tap19_mv tap21_mv tap23_mv tap25_mv tap27_mv tap29_mv tap31_mv
alter vvid dc=-0.42
alter @vvid[pwl] = [ 0 -0.42 4.2u 0.42 ]
tran 5n 4.2u 0 5n
let vv = v(vid)
let n = length(vv)
let step = vv[1] - vv[0]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let d = v(op$k) - v(on$k)
  let nneg = mean(d lt 0)*n
  let x = 1e6
  if (nneg gt 0.5) & (nneg lt n - 0.5)
    let x = (vv[nneg-1] - d[nneg-1]*step/(d[nneg] - d[nneg-1]))*1e3
    if $k eq 16
      let g16 = (d[nneg] - d[nneg-1])/step
      print g16
    end
  end
  echo x{$k}_mv = $&x
end
.endc
.end
