* fosca_clkgen: the phases of fosca-flash from the rising edge of clk only (duty cycle 40-60 % does not matter).
* Ports: clk in; phs (high = track), phsb; lclk (latches); eqb (array equalisers, low = equalise, in track).
* clk rise -> phs falls (hold; 3 stages: set stack, phs inverter pair), 117 ps at tt, 140 ps at ss.
* Hold one-shot: keeper latch qb/q, set by a ~3-delay pulse (clk and its delayed complement cdb in series),
*   reset by rb. q -> chain A (D1: two slow stages) -> l1 sets the lclk one-shot (NAND latch q2/q2b);
*   lclk = q2b inverted three times (x3 taper into ~0.5 pF).
*   q2 -> chain B (one slow stage) and l1 -> rb = not(l1 and chain B): phs rises D2 after lclk, and the reset
*   lets go as soon as the hold ends (l1 falls), well before the next clk rise.
*   q2 -> chain C (three slow stages) resets the lclk one-shot ~2 ns after it rose, only while l1 is low.
* Slow stage: an inverter whose long-L nMOS (0.42/1) discharges a small MIM load, then a restoring inverter:
*   rising edges are delayed, falling edges pass in a few gate delays (fast recovery).
* DC (clk held low or high): the set stack is off; a hold (q high) propagates through chain A and B and resets
*   itself, and an lclk (q2 high) resets itself through chain C, so the only operating point is track:
*   phs = vdd, phsb = 0, lclk = 0. Each chain starts with a low-threshold detector so that a latch resting at
*   its metastable midpoint also fires its reset (the clkgen bench starts the .op there to show it).
* Measured (benches/clkgen.sp, with eqb and its 18 equaliser gates; work-tree run of the second cut): D1 = clk->lclk
*   1.13 / 1.40 / 1.80 ns and D2 = lclk->phs 0.51 / 0.65 / 0.83 ns at ff / tt / ss; phs falls 109 / 121 / 144 ps after
*   clk (budget 150 ps); eqb rises 78 / 92 / 119 ps after phs falls: the MIM-loaded long-L stages slow less at ss than plain gates (cold mobility), so the
*   gate-delay part of each path sets most of the spread.
.subckt fosca_clkgen clk phs phsb lclk eqb vdd vss
* ---- set pulse: cdb = clk delayed and inverted by 3 stages (L = 0.35); clk and cdb both high for ~3 delays
XM1 cd1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 $ clk delay for the pulse width
XM2 cd1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 $ clk delay for the pulse width
XM3 cd2 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 $ clk delay for the pulse width
XM4 cd2 cd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 $ clk delay for the pulse width
XM5 cdb cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 $ clk delay for the pulse width (odd: inverted)
XM6 cdb cd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 $ clk delay for the pulse width (odd: inverted)
* ---- hold one-shot: keeper latch (qb high = track); set: clk AND cdb pulls qb down in one stage,
*      reset: rb (active low) pulls qb up; q = not qb feeds chain A.
XM7 qb clk sx vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 $ set stack, clk side: pulls qb down at clk rise (one stage to qb); W = 6 for the larger phs path (phs fall 140 ps at ss)
XM8 sx cdb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 $ set stack, delayed-clk side: ends the set pulse after ~3 delays; W = 6 as XM7 (series)
XM9 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 $ reset: pulls qb up when rb falls (track starts); W = 7 for qb's larger load (keeps D2 and the phs/phsb skew)
XM10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ q = not qb, drives chain A and the keeper
XM11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ q = not qb, drives chain A and the keeper
XM12 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 $ weak keeper: holds qb between set and reset, overpowered by both
XM13 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 $ weak keeper: holds qb between set and reset, overpowered by both
* ---- phs = qb buffered (2 inversions); phsb = not qb (pass gate + 1 inversion); cross-coupled to align edges
XM14 a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 $ phs path 1: fan-out ~3 into the phs driver
XM15 a1 qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 $ phs path 1: fan-out ~3 into the phs driver
XM16 phs a1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 $ phs driver: 2 switch gates of W=40 (~150 fF)
XM17 phs a1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 $ phs driver: 2 switch gates of W=40 (~150 fF)
XM18 qb vdd b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 $ phsb path pass gate: matches the phs path's first inverter (scaled with it)
XM19 qb vss b2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 $ phsb path pass gate
XM20 phsb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 $ phsb driver: 2 dummy gates of W=20 (~70 fF)
XM21 phsb b2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 $ phsb driver: 2 dummy gates of W=20 (~70 fF)
XM22 phsb phs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ edge aligner (weak cross-coupled pair)
XM23 phsb phs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ edge aligner (weak cross-coupled pair)
XM24 phs phsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ edge aligner (weak cross-coupled pair)
XM25 phs phsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ edge aligner (weak cross-coupled pair)
* ---- eqb: the array's output equalisers (design review C2), low in track: a1 (= not qb) buffered twice.
*      It rises about two gate delays after phs falls, so the equalisers let go just after the sampling
*      instant and long before lclk; it falls as track starts. Load: 18 pMOS gates W 4 L 0.15 (~0.15 pF).
XM86 e1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 $ eqb buffer 1: small, so a1 (the phs path) is loaded by ~4 fF only
XM87 e1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ eqb buffer 1
XM88 eqb e1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 $ eqb driver: ~0.15 pF in ~60 ps
XM89 eqb e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 $ eqb driver
* ---- chain A (D1): q rising -> l1 rising, slow; falls fast
XM26 cad0 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 $ ca input detector: low threshold (strong nMOS, weak pMOS)
XM27 cad0 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ ca input detector: low threshold (strong nMOS, weak pMOS)
XM28 cad1 cad0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ ca input detector: restores polarity
XM29 cad1 cad0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ ca input detector: restores polarity
XM30 cas0 cad1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ ca slow stage 1/2: output falls through the long-L nMOS into the MIM load
XM31 cas0 cad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ ca slow stage 1/2: output falls through the long-L nMOS into the MIM load
XCca0 cas0 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ ca stage 1 load: sets the stage delay with the nMOS current
XM32 caf0 cas0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ ca stage 1/2: restoring inverter (fast edges downstream)
XM33 caf0 cas0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ ca stage 1/2: restoring inverter (fast edges downstream)
XM34 cas1 caf0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ ca slow stage 2/2: output falls through the long-L nMOS into the MIM load
XM35 cas1 caf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ ca slow stage 2/2: output falls through the long-L nMOS into the MIM load
XCca1 cas1 vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ ca stage 2 load: sets the stage delay with the nMOS current
XM36 l1 cas1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ ca stage 2/2: restoring inverter (fast edges downstream)
XM37 l1 cas1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ ca stage 2/2: restoring inverter (fast edges downstream)
* ---- chain B (D2): from the lclk one-shot's q2 (so D2 starts where lclk does), gated by l1: rb falls
*      D2 after lclk rises and is released as soon as the hold ends (l1 falls), before the next clk rise
XM38 cbd0 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 $ cb input detector: low threshold (strong nMOS, weak pMOS)
XM39 cbd0 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb input detector: low threshold (strong nMOS, weak pMOS)
XM40 cbd1 cbd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb input detector: restores polarity
XM41 cbd1 cbd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb input detector: restores polarity
XM42 cbs0 cbd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ cb slow stage 1/1: output falls through the long-L nMOS into the MIM load
XM43 cbs0 cbd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ cb slow stage 1/1: output falls through the long-L nMOS into the MIM load
XCcb0 cbs0 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ cb stage 1 load: sets the stage delay with the nMOS current
XM44 rr cbs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb stage 1/1: restoring inverter (fast edges downstream)
XM45 rr cbs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb stage 1/1: restoring inverter (fast edges downstream)
XM46 rb l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM47 rb rr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM48 rb l1 rb_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM49 rb_x rr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
* ---- lclk one-shot (NAND SR): set by l1, reset by its own output through chain C
XM50 sbb l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ active-low set of the lclk one-shot
XM51 sbb l1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ active-low set of the lclk one-shot
XM52 q2 sbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2 side
XM53 q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2 side
XM54 q2 sbb q2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2 side
XM55 q2_x q2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2 side
XM56 q2b rbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2b side
XM57 q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2b side
XM58 q2b rbb q2b_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2b side
XM59 q2b_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ lclk latch, q2b side
XM60 ccd0 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 $ cc input detector: low threshold (strong nMOS, weak pMOS)
XM61 ccd0 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cc input detector: low threshold (strong nMOS, weak pMOS)
XM62 ccd1 ccd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cc input detector: restores polarity
XM63 ccd1 ccd0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cc input detector: restores polarity
XM64 ccs0 ccd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ cc slow stage 1/3: output falls through the long-L nMOS into the MIM load
XM65 ccs0 ccd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ cc slow stage 1/3: output falls through the long-L nMOS into the MIM load
XCcc0 ccs0 vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ cc stage 1 load: sets the stage delay with the nMOS current
XM66 ccf0 ccs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cc stage 1/3: restoring inverter (fast edges downstream)
XM67 ccf0 ccs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cc stage 1/3: restoring inverter (fast edges downstream)
XM68 ccs1 ccf0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ cc slow stage 2/3: output falls through the long-L nMOS into the MIM load
XM69 ccs1 ccf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ cc slow stage 2/3: output falls through the long-L nMOS into the MIM load
XCcc1 ccs1 vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ cc stage 2 load: sets the stage delay with the nMOS current
XM70 ccf1 ccs1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cc stage 2/3: restoring inverter (fast edges downstream)
XM71 ccf1 ccs1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cc stage 2/3: restoring inverter (fast edges downstream)
XM72 ccs2 ccf1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 $ cc slow stage 3/3: output falls through the long-L nMOS into the MIM load
XM73 ccs2 ccf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 $ cc slow stage 3/3: output falls through the long-L nMOS into the MIM load
XCcc2 ccs2 vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ cc stage 3 load: sets the stage delay with the nMOS current
XM74 r2 ccs2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cc stage 3/3: restoring inverter (fast edges downstream)
XM75 r2 ccs2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cc stage 3/3: restoring inverter (fast edges downstream)
XM76 rbb r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ active-low reset of the lclk one-shot, only while l1 is low: a new set (l1) always wins
XM77 rbb sbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ active-low reset of the lclk one-shot, only while l1 is low: a new set (l1) always wins
XM78 rbb r2 rbb_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ active-low reset of the lclk one-shot, only while l1 is low: a new set (l1) always wins
XM79 rbb_x sbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 $ active-low reset of the lclk one-shot, only while l1 is low: a new set (l1) always wins
* ---- lclk buffer: q2b inverted three times, tapered x3 to 33 latch clock inputs (~0.5 pF)
XM80 d1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 $ lclk buffer 1
XM81 d1 q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ lclk buffer 1
XM82 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 $ lclk buffer 2
XM83 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 $ lclk buffer 2
XM84 lclk d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 $ lclk driver: 0.5 pF in ~60 ps
XM85 lclk d2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 $ lclk driver: 0.5 pF in ~60 ps
.ends fosca_clkgen
