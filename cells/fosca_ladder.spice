* fosca_ladder: reference ladder whose span and centre follow the T/H follower.
* Two end followers, 1/4-scale replicas of the T/H follower (one W=50 L=0.35 pfet_01v8_lvt finger against the
* T/H's four, 25 I_U against 100), each with its own 1/20 well replica as in the T/H, drive the ends of 17
* equal res_high_po segments: r0 = F(vrefn), r17 = F(vrefp), r_i = F(vrefn) + i (F(vrefp) - F(vrefn))/17.
* Ladder current I_L ~ 10 I_U at tt (span 0.393 V over 17 x ~241 ohm): it flows out of the top follower's source and
* into the bottom follower, so the top source is 25 + 10 units and the bottom one 25 - 10 units, and each end
* pMOS runs at the T/H follower's current density (then F is the T/H's transfer, pedestal apart).
* Supply: 35 + 15 + 2 x 1.25 units = 52.5 I_U = 0.525 mA (0.95 mW at tt); I_L recirculates.
* Measured (benches/th_hd3.sp, DC in track): ends within -1.7 / +0.1 mV of the T/H follower at tt; at ss the
* I_U-derived correction (10 x 6.6 uA) falls short of the ladder current and the ends are -12 / +8 mV off
* (span 5 % short: a gain error of the whole converter, common to every threshold).
.subckt fosca_ladder vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd vss
* ---- top end follower: vrefp -> r17
XFt vss vrefp r17 wellt sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ 1/4 of the T/H follower (same finger, same L): same Vsg at the same density
XCSt0 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=1 ad=20.30 as=20.30 pd=140.58 ps=140.58 $ source finger 1/4: 35 units = 25 + 10 (ladder current)
XCSt1 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=1 ad=20.30 as=20.30 pd=140.58 ps=140.58 $ source finger 2/4: 35 units = 25 + 10 (ladder current)
XCSt2 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=1 ad=20.30 as=20.30 pd=140.58 ps=140.58 $ source finger 3/4: 35 units = 25 + 10 (ladder current)
XCSt3 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=1 nf=1 ad=20.30 as=20.30 pd=140.58 ps=140.58 $ source finger 4/4: 35 units = 25 + 10 (ladder current)
XRFt vss vrefp wellt wellt sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ well replica: 1/20 width at 1/20 current
XRCt wellt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- bottom end follower: vrefn -> r0
XFb vss vrefn r0 wellb sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ 1/4 of the T/H follower (same finger, same L): same Vsg at the same density
XCSb0 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=1 ad=17.40 as=17.40 pd=120.58 ps=120.58 $ source finger 1/2: 15 units = 25 - 10 (ladder current)
XCSb1 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=1 ad=17.40 as=17.40 pd=120.58 ps=120.58 $ source finger 2/2: 15 units = 25 - 10 (ladder current)
XRFb vss vrefn wellb wellb sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ well replica: 1/20 width at 1/20 current
XRCb wellb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- 17 segments r0 (vrefn end) ... r17 (vrefp end); each two parallel strips, W = 5.73 (widest), one orientation:
*      each strip ~482 ohm (l = 7.4), area 2 x 42 um2 a segment: tap sigma ~0.2 mV at mid-ladder (estimated from the kit's Pelgrom terms, not run)
XR0a r0 r1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1 strip a
XR0b r0 r1 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 1 strip b
XR1a r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2 strip a
XR1b r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 2 strip b
XR2a r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3 strip a
XR2b r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 3 strip b
XR3a r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4 strip a
XR3b r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 4 strip b
XR4a r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5 strip a
XR4b r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 5 strip b
XR5a r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6 strip a
XR5b r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 6 strip b
XR6a r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7 strip a
XR6b r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 7 strip b
XR7a r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8 strip a
XR7b r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 8 strip b
XR8a r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9 strip a
XR8b r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 9 strip b
XR9a r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10 strip a
XR9b r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 10 strip b
XR10a r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11 strip a
XR10b r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 11 strip b
XR11a r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12 strip a
XR11b r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 12 strip b
XR12a r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13 strip a
XR12b r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 13 strip b
XR13a r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14 strip a
XR13b r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 14 strip b
XR14a r14 r15 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15 strip a
XR14b r14 r15 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 15 strip b
XR15a r15 r16 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16 strip a
XR15b r15 r16 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 16 strip b
XR16a r16 r17 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17 strip a
XR16b r16 r17 vss sky130_fd_pr__res_high_po w=5.73 l=7.4 $ segment 17 strip b
.ends fosca_ladder
