* fosca_clkgen: the phases of fosca-flash from the rising edge of clk only (duty cycle 40-60 % does not matter).
* Ports: clk in; phs (high = track), phsb; lclk (latches); eqb (array equalisers, low = equalise, in track).
* clk rise -> phs falls (hold; 3 stages: set stack, phs inverter pair).
* Hold one-shot: keeper latch qb/q, set by a ~3-delay pulse (clk and its delayed complement cdb in series),
*   reset by rb. q -> chain A (D1: two slow stages) -> l1; q2 = l1 and q; lclk = q2b through two delay inverters
*   and a x3 taper into ~0.5 pF.
*   q2 -> chain B (eight plain inverters) and l1 -> rb = not(l1 and chain B): phs rises D2 after lclk; the hold's
*   end drops q, so q2 falls (lclk falls and chain B resets) and rb lets go, all well before the next clk rise.
* Slow stage (chain A): an inverter whose long-L nMOS (0.42/1) discharges a small MIM load, then a restoring
*   inverter: rising edges are delayed, falling edges pass in a few gate delays (fast recovery). Its delay spreads
*   more over corners, supply and temperature than a plain gate's (square-law long-L current, MIM corner): D1
*   spreads 2.2 x (0.95-2.08 ns), D2's plain inverters 1.8 x (0.50-0.90 ns), the latches' decision 1.7 x
*   (0.26-0.46 ns). D1 is the array's settling time, so it is the slow stages' (the settle bench at tt, ss, ff).
* Schedule, in every period over 1.71-1.89 V and -40 to 85 C at tt, ss and ff (clkgen bench): D2 >= the latches'
*   decision + 0.1 ns (tightest at ff 1.89 V 85 C: 0.12 ns beyond it); D1 + D2 + 0.9 ns <= 4 ns (tightest at ss
*   1.71 V 85 C: 0.12 ns left); lclk falls right after track starts (lclk high 0.68-1.20 ns), 0.87 ns or more
*   before the next sampling instant, so the latches' reset kick has left the T/H and the array when they sample.
* DC (clk held low or high): the set stack is off; a hold (q high) propagates through chain A and B and resets
*   itself, so the only stable operating point is track: phs = vdd, phsb = 0, lclk = 0. Each chain starts with a
*   low-threshold detector so that a hold latch resting at its metastable midpoint also fires its reset in a
*   transient (the clkgen bench starts the .op there to show it). A DC analysis can still land on that midpoint,
*   where the detectors do not fire at DC (qb 0.76, q 0.68 V, phs low: the model bench's .op at ss 1.71 V -40 C,
*   one draw); a deck that needs track at DC starts Newton there with a nodeset (benches/model.py).
* Measured (clkgen bench, every period of three duties, with eqb's 18 equaliser gates and one real latch on lclk):
*   D1 = clk->lclk 1.13 / 1.40 / 1.82 ns, D2 = lclk->phs 0.53 / 0.65 / 0.87 ns, lclk high 0.74 / 0.90 / 1.15 ns at
*   ff / tt / ss; phs falls 110 / 121 / 144 ps after clk (150 ps at ss 1.71 V 85 C); eqb rises 78 / 92 / 119 ps
*   after phs falls.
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
* ---- chain B (D2): from q2 (so D2 starts where lclk does), gated by l1: rb falls D2 after lclk rises and lets
*      go as soon as the hold ends (q, then q2, falls). Its falling edge (chain B resets) passes fast: the
*      detector's pMOS is short, and each stage's device that carries the reset edge is the wider one.
XM38 cbd0 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 $ cb input detector: low threshold (nMOS 2.4 x wider); L 0.15 so the reset edge rises fast
XM39 cbd0 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb input detector: low threshold (strong nMOS, weak pMOS)
XM40 cbd1 cbd0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb input detector: restores polarity
XM41 cbd1 cbd0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb input detector: restores polarity; W 1 for the reset edge
*      D2's delay: eight short-channel inverters, each loaded by an nMOS gate (W 1, L 1: ~8 fF), no long-L or
*      MIM stage, so D2 follows the latches' decision time (short-channel regeneration) over corners, supply and
*      temperature. The delayed edge runs through the narrow devices (odd stages' nMOS 0.42, even stages' pMOS
*      0.84); the reset edge through the wide ones (odd pMOS 1.68, even nMOS 1). L 1 of the loads sets D2 at tt
*      to 0.65 ns, which shares the slack between D2's lead at ff (0.12 ns) and the period at ss 85 C (0.12 ns).
XMB1 cb1 cbd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ cb stage 1/8: reset edge (wide)
XMB2 cb1 cbd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb stage 1/8: delayed edge (narrow)
XCB1 vss cb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 1 load: ~8 fF of gate
XMB3 cb2 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb stage 2/8: delayed edge (narrow)
XMB4 cb2 cb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb stage 2/8: reset edge (wide)
XCB2 vss cb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 2 load
XMB5 cb3 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ cb stage 3/8
XMB6 cb3 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb stage 3/8
XCB3 vss cb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 3 load
XMB7 cb4 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb stage 4/8
XMB8 cb4 cb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb stage 4/8
XCB4 vss cb4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 4 load
XMB9 cb5 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ cb stage 5/8
XMB10 cb5 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb stage 5/8
XCB5 vss cb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 5 load
XMB11 cb6 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb stage 6/8
XMB12 cb6 cb5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb stage 6/8
XCB6 vss cb6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 6 load
XMB13 cb7 cb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ cb stage 7/8
XMB14 cb7 cb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ cb stage 7/8
XCB7 vss cb7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ cb stage 7 load
XMB15 rr cb7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ cb stage 8/8: rr = q2 delayed
XMB16 rr cb7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ cb stage 8/8
XM46 rb l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM47 rb rr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM48 rb l1 rb_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
XM49 rb_x rr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ rb = not(l1 and delayed q2): active-low reset of the hold one-shot
* ---- lclk gate: q2 = l1 and q. lclk rises with l1 (D1 after clk) and falls as soon as the hold ends (q falls),
*      so the latches reset at the start of track, far from the next sampling instant (a reset within about
*      0.6 ns before it carries the decisions' kick into the next sample: settle bench)
XM50 q2b l1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ q2b = not(l1 and q): drives the lclk delay and q2's inverter
XM51 q2b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ q2b = not(l1 and q)
XM52 q2b l1 q2b_x vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 $ q2b = not(l1 and q): two in series, each twice an inverter's nMOS
XM53 q2b_x q vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 $ q2b = not(l1 and q)
XM54 q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 $ q2 = l1 and q: starts chain B where lclk starts
XM55 q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ q2 = l1 and q
* ---- lclk delay: two inverters between q2b and the buffer set D1 (lclk's rise) without moving chain B and phs; the
*      falling lclk passes through their wide devices, the rising one through the narrow ones
XM56 la q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 $ lclk delay 1/2: lclk rise (narrow)
XM57 la q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ lclk delay 1/2: lclk fall (wide)
XM58 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 $ lclk delay 2/2: lclk fall (wide)
XM59 lb la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 $ lclk delay 2/2: lclk rise (narrow)
* ---- lclk buffer: lb (= not q2b) inverted three times, tapered x3 to 33 latch clock inputs (~0.5 pF)
XM80 d1 lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 $ lclk buffer 1
XM81 d1 lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 $ lclk buffer 1
XM82 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 $ lclk buffer 2
XM83 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 $ lclk buffer 2
XM84 lclk d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 $ lclk driver: 0.5 pF in ~60 ps
XM85 lclk d2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 $ lclk driver: 0.5 pF in ~60 ps
.ends fosca_clkgen
