* fosca_ladder: reference ladder whose span and centre follow the T/H follower.
* Two end followers, 1/4-scale replicas of the T/H follower (one W=25 L=0.35 pfet_01v8_lvt finger against the
* T/H's four, 25 I_U against 100: the same density, 10 uA/um), each with its own 1/20 well replica as in the
* T/H, drive the ends of 17 equal res_high_po segments: r0 = F(vrefn), r17 = F(vrefp),
* r_i = F(vrefn) + i (F(vrefp) - F(vrefn))/17.
* Ladder current I_L ~ 5 I_U at tt (span ~0.39 V over 17 x ~482 ohm): it flows out of the top follower's source
* and into the bottom follower, so the top source is 25 + 5 units and the bottom one 25 - 5 units, and each end
* pMOS runs at the T/H follower's current density (then F is the T/H's transfer, pedestal apart).
* The correction is a multiple of the constant-gm I_U, which does not track the res_high_po ladder current
* over corners (at ss I_U falls ~40 % while I_L falls less): the residue moves both ends' Vsg apart and makes a
* span (converter gain) error. I_L is half of the first cut's (segments of 2 x 2 strips, 482 ohm), so that
* residue halves (the span error falls by ~0.7, below: part of it is not I_L); the strip area a segment doubles,
* so tap mismatch should fall by 1/sqrt(2) (from area; not run). Tap resistance doubles (~2 kohm mid-ladder).
* Supply: 30 + 20 + 2 x 1.25 units = 52.5 I_U = 0.525 mA (0.95 mW at tt); I_L recirculates.
* Measured (benches/th_hd3.sp, DC in track, ends against the T/H follower at the reference levels):
*   top / bottom -0.3 / +0.9 mV at tt, -6.7 / +7.3 mV at ss, +6.9 / -7.1 mV at ff: span 3.6 % short at ss and
*   3.5 % long at ff (first cut, I_L ~ 10 I_U: -12.1 / +8.3 and +9.5 / -10.0 mV, 5 %).
.subckt fosca_ladder vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd vss
* ---- top end follower: vrefp -> r17
XFt vss vrefp r17 wellt sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ 1/4 of the T/H follower (same finger, same L, same junctions): same Vsg at the same density
XCSt0 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1/3: 30 units = 25 + 5 (ladder current), L = 1 as the vbp unit
XCSt1 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2/3: 30 units = 25 + 5 (ladder current), L = 1 as the vbp unit
XCSt2 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 3/3: 30 units = 25 + 5 (ladder current), L = 1 as the vbp unit
XRFt vss vrefp wellt wellt sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ well replica: 1/20 width at 1/20 current (the T/H replica's density)
XRCt wellt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- bottom end follower: vrefn -> r0
XFb vss vrefn r0 wellb sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ 1/4 of the T/H follower (same finger, same L, same junctions): same Vsg at the same density
XCSb0 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1/2: 20 units = 25 - 5 (ladder current), L = 1 as the vbp unit
XCSb1 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2/2: 20 units = 25 - 5 (ladder current), L = 1 as the vbp unit
XRFb vss vrefn wellb wellb sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ well replica: 1/20 width at 1/20 current (the T/H replica's density)
XRCb wellb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- 17 segments r0 (vrefn end) ... r17 (vrefp end); each two parallel branches of two series strips,
*      W = 5.73 (the kit's widest), l = 7.4, one orientation: ~482 ohm a segment, 4 x 42 um2 of strip a segment
XR0a r0 r0m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1, branch 1, strip 1
XR0b r0m1 r1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1, branch 1, strip 2
XR0c r0 r0m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1, branch 2, strip 1
XR0d r0m2 r1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1, branch 2, strip 2
XR1a r1 r1m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2, branch 1, strip 1
XR1b r1m1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2, branch 1, strip 2
XR1c r1 r1m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2, branch 2, strip 1
XR1d r1m2 r2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2, branch 2, strip 2
XR2a r2 r2m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3, branch 1, strip 1
XR2b r2m1 r3 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3, branch 1, strip 2
XR2c r2 r2m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3, branch 2, strip 1
XR2d r2m2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3, branch 2, strip 2
XR3a r3 r3m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4, branch 1, strip 1
XR3b r3m1 r4 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4, branch 1, strip 2
XR3c r3 r3m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4, branch 2, strip 1
XR3d r3m2 r4 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4, branch 2, strip 2
XR4a r4 r4m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5, branch 1, strip 1
XR4b r4m1 r5 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5, branch 1, strip 2
XR4c r4 r4m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5, branch 2, strip 1
XR4d r4m2 r5 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5, branch 2, strip 2
XR5a r5 r5m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6, branch 1, strip 1
XR5b r5m1 r6 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6, branch 1, strip 2
XR5c r5 r5m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6, branch 2, strip 1
XR5d r5m2 r6 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6, branch 2, strip 2
XR6a r6 r6m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7, branch 1, strip 1
XR6b r6m1 r7 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7, branch 1, strip 2
XR6c r6 r6m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7, branch 2, strip 1
XR6d r6m2 r7 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7, branch 2, strip 2
XR7a r7 r7m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8, branch 1, strip 1
XR7b r7m1 r8 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8, branch 1, strip 2
XR7c r7 r7m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8, branch 2, strip 1
XR7d r7m2 r8 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8, branch 2, strip 2
XR8a r8 r8m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9, branch 1, strip 1
XR8b r8m1 r9 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9, branch 1, strip 2
XR8c r8 r8m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9, branch 2, strip 1
XR8d r8m2 r9 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9, branch 2, strip 2
XR9a r9 r9m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10, branch 1, strip 1
XR9b r9m1 r10 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10, branch 1, strip 2
XR9c r9 r9m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10, branch 2, strip 1
XR9d r9m2 r10 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10, branch 2, strip 2
XR10a r10 r10m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11, branch 1, strip 1
XR10b r10m1 r11 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11, branch 1, strip 2
XR10c r10 r10m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11, branch 2, strip 1
XR10d r10m2 r11 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11, branch 2, strip 2
XR11a r11 r11m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12, branch 1, strip 1
XR11b r11m1 r12 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12, branch 1, strip 2
XR11c r11 r11m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12, branch 2, strip 1
XR11d r11m2 r12 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12, branch 2, strip 2
XR12a r12 r12m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13, branch 1, strip 1
XR12b r12m1 r13 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13, branch 1, strip 2
XR12c r12 r12m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13, branch 2, strip 1
XR12d r12m2 r13 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13, branch 2, strip 2
XR13a r13 r13m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14, branch 1, strip 1
XR13b r13m1 r14 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14, branch 1, strip 2
XR13c r13 r13m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14, branch 2, strip 1
XR13d r13m2 r14 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14, branch 2, strip 2
XR14a r14 r14m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15, branch 1, strip 1
XR14b r14m1 r15 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15, branch 1, strip 2
XR14c r14 r14m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15, branch 2, strip 1
XR14d r14m2 r15 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15, branch 2, strip 2
XR15a r15 r15m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16, branch 1, strip 1
XR15b r15m1 r16 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16, branch 1, strip 2
XR15c r15 r15m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16, branch 2, strip 1
XR15d r15m2 r16 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16, branch 2, strip 2
XR16a r16 r16m1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17, branch 1, strip 1
XR16b r16m1 r17 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17, branch 1, strip 2
XR16c r16 r16m2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17, branch 2, strip 1
XR16d r16m2 r17 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17, branch 2, strip 2
.ends fosca_ladder
