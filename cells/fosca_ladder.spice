* fosca_ladder: reference ladder whose span and centre follow the T/H's held transfer.
* Two end followers, 1/4-scale replicas of the T/H follower (one W=25 L=0.35 pfet_01v8_lvt finger against the
* T/H's four, 25 I_U against 100: the same density, 10 uA/um), each with its own 1/20 well replica as in the
* T/H, drive the ends of 17 equal res_high_po segments (R_L = 17 x ~482 ohm): r17 ~ F(vrefp), r0 ~ F(vrefn),
* r_i = r0 + i (r17 - r0)/17, F the T/H follower's tracked transfer. The ladder current I_L = (r17 - r0)/R_L
* (~48 uA at tt) leaves r17 and enters r0.
* Correction currents (design review C3): the end pMOS run at the T/H follower's density only if I_L is supplied
* at r17 and removed at r0 beside them. The first cut added and took a multiple of the constant-gm I_U, which
* falls ~40 % at ss while the res_high_po I_L hardly moves: span 3.6 % short at ss, 3.5 % long at ff. Here
* every correction is a multiple of I_R = (r17 - br)/R_R from a res_high_po replica of the ladder (R_R, 14 narrow
* strips, ~56 kohm, from r17 to node br, held near F(vrefn) by XRB): 13 I_R sourced into r17 (I_L and the
* replica's own I_R) and 12 I_R sunk from r0 (I_L). I_R is 3.8 uA at tt, 12 I_R ~0.95 I_L.
* XRB is the well replica's device (W = 1.25) at one I_U (taken back out at its drain by a 1:1 mirror, so the
* nMOS diode carries I_R alone) plus I_R, so its density follows the end followers' over corners. Its drain
* sits on dr (~0.9 V) rather than vss: with the L = 0.35 lvt device's DIBL, br lies 140 / 180 / 210 mV above r0 at
* ss / tt / ff, so I_R against I_L is ~20 % higher at ss and ~18 % lower at ff than at tt, and the ends move
* by ~(12 I_R - I_L)/gm (gm of an end follower ~1.3 mS). That spread is the one the converter needs: the
* held transfer against the tracked one is steeper at tt and ss than at ff (th_span on fosca_core;
* docs/failures.md), so the thresholds' span ends within about 2 % of 750 mV at every corner. R_R's length
* (strips l = 16) is set on the trip bench's block runs at tt, ss and ff so that the outer thresholds sit
* 25-31 mV inside +-0.4 V with no mismatch, with ss's gain nearest 1 and ff's lowest (row end_room;
* docs/failures.md, the ends' room at ff).
* Matching: the span's spread under mismatch is set by these copies as much as by the followers. The bias and
* ladder alone, 60 draws a corner: span sigma 7.5-8.0 mV with the first cut's 2 um2 mirrors in weak inversion (at
* ff, 5.6 mV of it from the I_U subtraction, whose error lands whole on I_R ~ I_U/2), 4.1-5.0 mV with these. So
* the subtraction's devices are large (XRBS, XNUP W = 16 L = 2; XNU, XNS W = 4 L = 8), the nMOS copies are long
* (W = 1, L = 4: gm/Id 5 /V at tt, so a copy's current moves 0.5 % for a mV of Vt), and the pMOS diode is four
* copies' devices in parallel fed 4 I_R (its error half a copy's). What is left (~4 mV) stayed with every copy
* ideal, with ideal well biases and with XRB at 4 x its area: the end followers and their sources (not separated
* further). A 1/2-scale follower pair would cut the followers' part by ~1/sqrt(2) for ~0.9 mW (estimate, not run).
* Start-up: dr and dp carry 17 gates each (~0.6 pF; C/gm ~30 ns for dr), nu two large ones (~0.5 pF). At ss
* (ladder and bias alone, supply ramp at 0) dr is 1.8 mV from final at 250 ns against 0.1 mV with the first cut's
* mirrors, the span 0.05 mV at 300 ns and the taps (r8) 0.005 mV at 400 ns, where the benches' clock starts
* (0.004 mV with the first cut's mirrors: the taps' own RC sets it).
* Taps r1..r16 each carry a 1 pF MIM to vss (design review C1): ~10 x the tap's own capacitance (two W=32
* L=0.25 preamp gates ~0.1 pF), so a latch's kick through a tap device's Cgd moves the tap ~1/10 as much. Not
* more: the ladder's slowest mode is R_L x 16 pF / pi^2 ~ 13 ns at tt (~15 ns at ss, res and cap high), and
* after the bias settles (at most 281 ns) the taps must settle to 0.01 LSB (~6 tau, 80-90 ns) before the
* benches' clock starts at 400 ns; 16 x 484 um2 of MIM.
* Not sized against the equalisers' release kick (design review D1): the taps bench reads up to 0.148 LSB of
* earlier levels on a tap at lclk at tt (row tap_memory, budget 0.02 LSB). ~5 pF a tap was tried and left the taps
* 5.4 LSB short of final at the benches' 400 ns start (design failures, front end: the taps carry earlier levels).
* The kick is the reference devices' Cgd (design failures, D1 second round): cross-coupled MIMs in each preamp meet
* the row at tt on the schematic array with this ladder; halving R_L with 2 pF a tap took it only to 0.112 LSB (not taken).
* Supply: 25 + 25 + 2 x 1.25 units and the two ~0.8-unit subtraction sources (~54 I_U) + 17 I_R (13 copies and the
* 4 of the pMOS diode, ~65 uA at tt): ~1.1 mW at tt by this count (budget 1.1 mW); the sim bench measures the converter's.
.subckt fosca_ladder vrefp vrefn vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vdd vss
* ---- top end follower: vrefp -> r17
XFt vss vrefp r17 wellt sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ 1/4 of the T/H follower (same finger, same L, same junctions): same Vsg at the same density
XCSt0 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1/3: 25 units in all (the follower's own 1/4 of 100), L = 1 as the vbp unit
XCSt1 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2/3: 10 units
XCSt2 r17 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=5.80 as=11.60 pd=40.29 ps=80.58 $ source finger 3/3: 5 units
XRFt vss vrefp wellt wellt sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ well replica: 1/20 width at 1/20 current (the T/H replica's density)
XRCt wellt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- bottom end follower: vrefn -> r0
XFb vss vrefn r0 wellb sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ 1/4 of the T/H follower (same finger, same L, same junctions): same Vsg at the same density
XCSb0 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1/3: 25 units in all (the follower's own 1/4 of 100), L = 1 as the vbp unit
XCSb1 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2/3: 10 units
XCSb2 r0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=5.80 as=11.60 pd=40.29 ps=80.58 $ source finger 3/3: 5 units
XRFb vss vrefn wellb wellb sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ well replica: 1/20 width at 1/20 current (the T/H replica's density)
XRCb wellb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica source: 1.25 units (W = 10 at L = 1)
* ---- ladder replica: I_R = (r17 - br)/R_R ~ I_L/13 (~3.8 uA at tt), tracking the ladder's res_high_po over corners
XRR0 r17 rr1 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 1 of 14: 14 x ~4.0 kohm = R_R ~ 56 kohm; length set on the trip bench's outer thresholds at tt, ss and ff (see above)
XRR1 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 2 of 14
XRR2 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 3 of 14
XRR3 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 4 of 14
XRR4 rr4 rr5 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 5 of 14
XRR5 rr5 rr6 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 6 of 14
XRR6 rr6 rr7 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 7 of 14
XRR7 rr7 rr8 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 8 of 14
XRR8 rr8 rr9 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 9 of 14
XRR9 rr9 rr10 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 10 of 14
XRR10 rr10 rr11 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 11 of 14
XRR11 rr11 rr12 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 12 of 14
XRR12 rr12 rr13 vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 13 of 14
XRR13 rr13 br vss sky130_fd_pr__res_high_po w=1.41 l=16.0 $ replica strip 14 of 14
XRB dr vrefn br br sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08 $ holds br near F(vrefn): the well replica's device at one I_U plus I_R (~1/3), so its density follows the end followers' over corners (I_R alone does not); well on its source, as the well replicas
XRBS br vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one vbp unit into br (W/L = 8 as the unit, at 4 x its area: its error in the subtraction halved): XRB's share that follows the end followers' bias
XNUP nu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ XRBS's twin: the reference of the subtraction below
XNU nu nu vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its nMOS diode: W = 4, L = 8 (32 um2, Vdsat 0.2-0.44 V over ss-ff): the subtraction's error lands whole on I_R (~I_U/2), so large and in strong inversion
XNS dr nu vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 with XNU (same size, drain near the same voltage): takes XRB's I_U back out of dr, so XND carries I_R alone; a ratio here (first try 2.5:1 of W = 5 and 2) left the subtraction 15 % off
XND dr dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode of I_R: W = 1, L = 4 (Vdsat ~0.33 V at tt), the copies' unit; dr carries 17 gates (~0.6 pF)
XNB0 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 1 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB1 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 2 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB2 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 3 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB3 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 4 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB4 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 5 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB5 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 6 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB6 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 7 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB7 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 8 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB8 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 9 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB9 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 10 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB10 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 11 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNB11 r0 dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom correction, 12 of 12: I_R each (XND's device), 12 I_R ~ I_L taken from r0
XNP0 dp dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_R into the pMOS diode, 1 of 4 (XND's device): 4 I_R
XNP1 dp dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_R into the pMOS diode, 2 of 4 (XND's device): 4 I_R
XNP2 dp dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_R into the pMOS diode, 3 of 4 (XND's device): 4 I_R
XNP3 dp dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_R into the pMOS diode, 4 of 4 (XND's device): 4 I_R
XPD0 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pMOS diode of the top correction, 1 of 4 (4 I_R, I_R each): four in parallel halve its error against a copy's; W/L = 4 for Vdsat ~0.15-0.17 V, so the copies stay saturated at ss (vdd - r17 ~ 0.27 V)
XPD1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pMOS diode of the top correction, 2 of 4 (4 I_R, I_R each): four in parallel halve its error against a copy's; W/L = 4 for Vdsat ~0.15-0.17 V, so the copies stay saturated at ss (vdd - r17 ~ 0.27 V)
XPD2 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pMOS diode of the top correction, 3 of 4 (4 I_R, I_R each): four in parallel halve its error against a copy's; W/L = 4 for Vdsat ~0.15-0.17 V, so the copies stay saturated at ss (vdd - r17 ~ 0.27 V)
XPD3 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pMOS diode of the top correction, 4 of 4 (4 I_R, I_R each): four in parallel halve its error against a copy's; W/L = 4 for Vdsat ~0.15-0.17 V, so the copies stay saturated at ss (vdd - r17 ~ 0.27 V)
XPT0 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 1 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT1 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 2 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT2 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 3 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT3 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 4 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT4 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 5 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT5 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 6 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT6 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 7 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT7 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 8 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT8 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 9 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT9 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 10 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT10 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 11 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT11 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 12 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
XPT12 r17 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top correction, 13 of 13: I_R each (one XPD device), 13 I_R = I_L + I_R (the replica's own) into r17
* ---- tap decoupling (design review C1): 1 pF MIM (w = l = 22 um) on each of r1..r16 to vss
XCD1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r1: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r2: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r3: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD4 r4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r4: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD5 r5 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r5: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD6 r6 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r6: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD7 r7 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r7: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD8 r8 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r8: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD9 r9 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r9: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD10 r10 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r10: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD11 r11 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r11: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD12 r12 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r12: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD13 r13 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r13: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD14 r14 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r14: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD15 r15 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r15: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
XCD16 r16 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ tap r16: ~1 pF, ~10 x the tap's own; ladder settles in ~80 ns (see above)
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
