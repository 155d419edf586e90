# fosca-flash: design failures

Each failure met while designing: what was seen (and by which run), its cause, and its fix. A budget of
the architecture that the first cut does not meet is listed here too, with its figure, and stands in
signoff/pending until it is met.

## Front end (fosca_bias, fosca_th, fosca_ladder, fosca_clkgen)

Figures from the block benches bias, clkgen, th_hd3 and th_acq, run with `signoff sim` while the blocks were
designed (tt unless named).

- **Bias settled in 2.5 us.** The 10 uA beta-multiplier core charged about 15 pF of consumer gates on vbn and vbp
  directly. Fix: vbn and vbp each come from an 8-unit diode fed with 8 copies of I_U; settling from the supply
  ramp is now 174-281 ns over the corners (bias bench).
- **Clock generator: set pulse too narrow.** Three minimum inverters barely dipped the NAND of the hold one-shot.
  Fix: L = 0.35 um delay inverters.
- **Slow stages of long-L pMOS took about 2.6 ns a stage, and the loop stuck.** Fix: an nMOS-only slow stage
  discharging a small MIM load, then a restoring inverter.
- **phs fell 229 ps after clk (five stages; budget 150 ps).** Fix: a keeper latch set directly by the
  clk-and-delayed-clk stack; three stages, 130 ps at tt. At ss it was 153 ps, 3 ps over the budget (mended below).
- **.op with clk held high found a metastable hold latch (q = 0.73 V)**, below chain A's threshold, so the reset
  never fired. Fix: a low-threshold detector at each chain's input; the clkgen bench starts the .op from the
  latch midpoint (.nodeset) and still lands in track.
- **D2 fell to 0.33 ns at ss.** Chain C recovered slowly, so the previous lclk reset blocked the next set. Fix: the
  lclk reset is gated by "not chain A", and chain B starts at the lclk one-shot, gated by chain A. D2 at ss is now
  0.84 ns.
- **Bench error: the clkgen bench's latch-load model conducted DC current (13.8 mW).** Fix: the load devices'
  channels sit on a rail of their own.
- **T/H acquisition: first diagnosis wrong.** th_acq at tt gave 9.8 mV 0.7 ns into track (budget 2.5 mV, 0.1 LSB);
  the first cut blamed the follower's Cgs and junctions. Simulation of the hold node, the follower's output and
  drain current and the switch current showed the rising side slew-limited at I/C with C about 2 pF, of which
  about 1.4 pF is the array's gates and common-source nodes (without the array: 1.5 V/ns and 1.4 mV); the
  follower's gate charge then returns through 50 ohm + Ron and pushes the hold node about 9 mV past the input.
  At ss (I_U 6.6 uA) the follower stays cut off for about 1.2 ns of the 1.51 ns track. Fix: a follower of half the
  width (4 x 25/0.35), a switch of twice the width (W = 40, dummy 20), current-source fingers in pairs sharing a
  drain. Error 0.7 ns into track now 5.3 / 3.9 / 5.6 mV at tt / ss / ff: still twice the budget (open, row
  th_acq). At the sampling instant it is 0.55 / 1.64 / 0.35 mV (row th_acq_end, met). Closing the 0.7 ns figure
  needs less array input capacitance, more T/H current than its 3.8 mW budget, or a slew assist.
- **Bench: the first acquisition reference hid the ss miss.** It was the hold node 150 ps before hold, which at ss
  had not settled. Fix: the error is taken against the source's differential, and acq_end_mv added.
- **Bench: a 97 % phs crossing counted by number caught a dip** and gave a track window of -6 ns. Fix: search from
  100 ps before the counted 50 % crossing.
- **Well replica below the main device's density put the well 124 mV below the source.** Fix: the replica runs at
  the follower's uA/um. Tying the well to the source, or a 10 % replica, made acquisition worse (12.5, 12.0 mV).
- **Doubling the switch doubled its pedestal:** held CM minus ladder centre reached -17.5 mV at ff (budget 20).
  Fix: C_H 0.33 -> 0.46 pF (15 x 15 um): -14.1 mV.
- **Clock generator after the switch change:** phs fell 171 ps after clk at ss, then D2 grew with the load. Fix:
  drivers scaled (stack W = 6, first inverter 9/4, phs driver 24/14), a stronger reset device (XM9 W = 7): phs
  falls 140 ps after clk at ss (budget 150), D1 and D2 unchanged.
- **Ladder span from an I_U-scaled correction (design review C3).** The end followers' source currents were
  corrected by 5 I_U; I_U falls ~40 % at ss while the res_high_po ladder current hardly moves (span 3.6 % short
  at ss, 3.5 % long at ff). Fix: every correction is a multiple of I_R, the current of a res_high_po replica of
  the ladder (R_R from r17 to a node br held near F(vrefn) by a small lvt follower, XRB). Tracked span against
  the T/H follower: +3.7 / -3.5 % (ss / ff) before, within +-0.7 % with the first replica (th_span, block
  version, while designing).
- **Replica follower off by 25-135 mV, moving with the corner.** XRB carrying I_R alone (W = 1.2-4, drain on an
  nMOS diode at ~0.5 V) sat 25-100 mV from F(vrefn): its density does not follow I_U, and the L = 0.35 lvt
  device's DIBL over the 0.5 V it loses in drain voltage is ~80 mV (compared with the well replica of the same
  width and density, drain on vss: within 10 mV). Fix: XRB is the well replica's device carrying one I_U
  (taken back out at its drain by a 1:1 mirror) plus I_R; its offset stays ~80-135 mV and R_R is shortened
  for it. A 2.5:1 subtraction mirror of small devices was 15 % off (ladder span 7 % short at ss): 1:1 now.
- **The held transfer is steeper than the tracked one (design review C3).** The switch's charge depends on the
  input: held gain +2.3 % over tracked with the first cut's C_H (block th_span). A dummy of W = 33 (three
  quarters of the switch) nulls the slope but is not the specification's half-size dummy and puts the held
  common mode ~+22 mV off the ladder centre (budget 20): not taken. C_H doubled to 0.92 pF: +1.5 %.
- **End resistors fed by the replica (tried, removed).** Taps beyond the followers through ~578 ohm carrying
  (21 I_R - I_L) follow the held gain as a resistor ratio, but that difference makes 1 % of I_R move each end
  by 0.3 mV, and the 23 mirror gates of 20 um2 on a 2.4 uA diode took ~750 ns to start (scan at ss read
  code 0 for code 3: the span had not formed when the clock started). Fix: the ends stay on the followers; the
  correction sources 2 I_R more than I_L at r17 and sinks 2 I_R more at r0, which moves each end out by
  ~ΔI/gm, and the mirrors are 2 um2 devices (the diode nodes settle by 300 ns at ss).
- **The clocked converter's held transfer differs from the block bench's.** th_span on fosca_core (latches
  firing, lclk with its real load), read 30 ps before lclk's rise: +0.1 / +2.3 / +3.3 % gain error at ss / tt /
  ff with the replica length that the block bench (no latches) put at -0.1 / 0.0 / +0.9 %. Not yet
  understood (candidates: the array's recovery from the latches' kick coupling into hp/hn and through the
  follower's Cgs into the hold node; the timing of lclk). The replica's length is set on the clocked run
  (strips l = 15.0): gain error -1.34 / +0.06 / +1.81 % at ss / tt / ff, held levels at +-0.4 V within 0.34 LSB
  of the ladder's line (th_span, `signoff sim signoff/fosca_flash.toml th_span --corner X`), against
  +6.1 / +2.5 / -1.5 % for the first cut (block th_span). The spread over corners (3.1 %) is what one
  length leaves: open until the ladder sees the pedestal itself. Open: a sampled replica of the pedestal (switch, half dummy and C_H on vrefp and vrefn,
  clocked by phs/phsb) would follow the held transfer at every corner, but needs phs and phsb as ladder ports
  (fosca_core's generator is not the front end's): proposed.
- **Taps kicked by the latches (design review C1).** 1 pF MIM on each of r1..r16 (about ten times a tap's own
  gates; more would slow the ladder's start-up past the benches' 400 ns clock start). th_span at tt, largest
  excursion within 1.5 ns after lclk's rise at vid = 0: r4 / r8 / r13 71.7 / 53.7 / 29.8 mV without the MIM,
  8.0 / 5.2 / 2.3 mV with it (ten times less; the same run with the 16 capacitors deleted from the netlist, not a
  bench of the project). Open: with the capacitors the kick's residue decays over nanoseconds and is still on
  the taps at the next lclk: the taps' centre sits 9.6 mV lower against the held common mode than without them.
  The trip bench's systematic DNL (no mismatch) is the figure that judges it: not run here.
- **Held common mode against the ladder centre (design review C4).** th_span (fosca_core, read 30 ps before
  lclk's rise, vid = 0): -6.1 / -9.0 / -10.9 mV at ss / tt / ff (budget 20 mV; -13.3 mV at +-0.4 V at ff),
  against -14 mV at ff for the first cut; C_H doubled halved the switch's common-mode pedestal (block th_span
  at ff: -12.6 -> -7.4 mV). Not shown: the end thresholds with the held CM moved by it (the array bench is not
  the front end's); by the review's estimate (-14 mV moved thresholds 1-3 and 29-31 by ~3 mV) -11 mV moves
  them ~2.3 mV, ~0.09 LSB, over the 0.05 LSB at which the brief asks for a fix: open.
- **Hold node after the sampling instant (design review C5).** th_acq at ss (block bench: T/H, array, ladder,
  no latches), the step's trace on the differential hold node (the stepped sample less the next, unstepped one):
  0.38 mV after the sampling instant and 1.20 mV (0.048 LSB) at lclk's rise with the first cut's C_H; 0.66 and
  1.20 mV with C_H = 0.92 pF (the growth after the sampling instant falls from 0.82 to 0.54 mV). Under the
  0.05 LSB at which the brief asks for a fix, so no slew assist for this; the review's hand estimate (6-9 mV)
  did not hold.
- **T/H acquisition 0.7 ns into track (row th_acq, attempt).** Hypothesis: the follower's gate charge, returned
  through 50 ohm + Ron, is filtered by C_H, so a larger C_H lowers the error. C_H doubled (0.46 -> 0.92 pF): th_acq
  at tt 5.25 -> 5.26 mV (no change), at ss 3.9 -> 0.40 mV at 0.7 ns but 2.5 mV at 1.0 ns (the error rings
  through zero): the hypothesis is wrong. The error decays with ~0.4 ns, the rising follower's slewing (1 mA into
  ~2 pF, 0.5 V/ns for a 0.4 V step), not the RC of the hold node. A slew assist (extra pull-up current for the
  first ~0.4 ns of track) costs ~0.2 mA on average against a T/H budget already at 3.78 of 3.8 mW; a flipped
  follower would change the transfer the ladder copies. Open (signoff/pending: th_acq).
- **Open: bias power 0.53 mW at ff** (its budget, 0.4 mW, is stated at tt, where it is 0.36 mW).
- **The taps carry earlier levels (design review D1; row tap_memory).** The taps bench (fosca_core at DC levels
  +12.5 mV, +0.45, -0.45, +12.5 mV, +0.45 V of 10-12 periods, every tap read at lclk's rise; `signoff sim
  signoff/fosca_flash.toml taps --corner tt`, work tree of d366c16, array extracted) gives mem_lsb 0.148 LSB against
  0.02: r13 sits 3.7 mV off its final in the first period after +12.5 mV -> +0.45 V (r16 2.2 mV, 0.089 LSB; second
  period 0.089 LSB at most); 0.142 and 0.140 LSB on the other changes between the middle and an end of the range,
  0.013 LSB between +0.45 and -0.45 V, where every preamp is saturated either way and each tap serves both sides (the
  hp side of preamp i, the hn side of preamp 17 - i). On preamp i's own reference, r_i - r_(17-i), which sets its threshold and is the figure row tap_memory judges (mem_pair_lsb), it is 0.196 LSB:
  the two ends move in opposite directions, and the followers' outputs r0 and r17 themselves jump 2-3 mV at the
  change (0.8 and 1.2 mV off their final in its first period). vbn moves 1.2 mV at a change and is still recovering
  after 12 periods; the taps' slow common drift follows it in time (not separated). Cause, as the review traced it:
  the equalisers' release kicks the taps through the saturated preamps' reference devices; this bench shows that
  the kick and its mean depend on which preamps are saturated, and that 1 pF a tap leaves several periods of it.
  Start-up is not the cause: the idle taps at 400 ns sit within 0.0002 LSB of their idle final (the deck's second
  transient, clock held low to 1200 ns).
  Attempt (one, not taken): ~5 pF a tap, three w = l = 28.7 um MIMs (the kit's Magic generator draws a MIM at most
  30 um a side), the bench run on a copy of the work tree. With the benches' 400 ns start the taps are still
  charging: up to 136 mV (5.44 LSB; r8 135 mV) below their idle final at the clock's start (they rise once the bias
  starts, 100-200 ns, then settle with about 95 ns), so the figure is the start-up (mem_lsb 1.27, tail 0.31 LSB).
  With the same deck's times moved 1000 ns later (1400 ns idle start; a diagnostic copy, not the bench) mem_lsb is
  0.027 LSB (r1, r2 in the first period after a change; r7, r8 0.005-0.007), the pair figure 0.052, vbn's move
  unchanged (1.1 mV), and the levels' ends still drift by up to 0.07 mV over two periods. So 5 pF alone reaches
  neither 0.02 LSB nor the benches' start. Next, not tried: a precharge of the taps at start-up, the reference
  devices' Cgd neutralised, vbn's recovery.
  The sign-off run's taps runs (clean-clone CI run on a7a5348): on a preamp's reference 0.196 / 0.246 / 0.164 LSB at
  tt / ss / ff (one tap 0.148 / 0.155 / 0.148); vbn moves 1.19 / 1.50 / 0.56 mV at a change; and at ss the idle taps
  at 400 ns still sit 0.033 LSB (0.8 mV) from their idle final with today's 1 pF (0.0002 at tt, 0.0000 at ff).
  Separating runs (design review D1's second run; D7): the trip bench with no mismatch, `signoff sim
  signoff/fosca_flash.toml trip --corner CORNER --samples 0`, on two copies of 48a0047 side by side (array
  extracted): as committed, and with every tap r0..r17 driven by a unity-gain ideal buffer (VCVS) of the real
  ladder's own node, so the taps hold the ladder's values and take no kick (fosca_ladder edited in the copy only).
  At ff: DNL / INL 0.188 / 0.235 LSB as committed, 0.138 / 0.086 with ideal taps; the trip points move outward by
  4-8 mV at the ends (the kick pulls the span in by about 10 mV), and latches 1 and 2 go from 0.19 and 0.14 LSB off
  the line through latches 3-29 to within 0.03. So at ff the taps' kick and memory set the INL bow and part of the
  DNL. At ss: 0.173 / 0.199 as committed, 0.132 / 0.213 with ideal taps: the INL is not the taps' there (an S shape,
  -0.12 LSB in the lower half and +0.12 in the upper, remains), and that ideal-tap run's own draw check failed
  (fingerprints_agree 0: latch 16 at vid = 0 moved more than 1 mV over the session), so its figures are not clean
  either; the cause of the S shape at ss was not separated.
  A trip run at ff with ~5 pF a tap (one w = l = 49 um MIM a tap, a copy of 48a0047) gave DNL / INL 0.132 / 0.122,
  but the taps bench shows that start-up with 5 pF is not done at the 400 ns start (above), and the trip bench's
  warm-up, which watches latch 16 at vid = 0, did not see it (warmup_settled 1 in 3 periods): a common drift of the
  taps hardly moves latch 16's reference r8 - r9. That figure is not one of the 5 pF circuit.

## Latch and logic (fosca_latch, rtl/fosca_encoder.sv, the cosimulation)

Figures from benches/latch.sp (one latch, the real clock generator, 5 kohm and 100 fF sources) and the
encoder's Icarus self-check, run while the blocks were designed.

- **11 mV offset with no mismatch.** With dm and dp on the top nMOS of the NAND SR latch's stacks, their load
  depended on the stored state, so the latch favoured its previous decision. Fix: dm and dp drive the bottom
  nMOS; the systematic offset is 0 +- 0.2 mV.
- **Input-pair mismatch above the first estimate.** At 3.5 um2 the pair gave 4.2 and 6.3 mV sigma on two sets of
  30 draws (budget 4 mV). Fix: 7 um2 pair (W = 10, L = 0.7) and 0.6 um2 cross-coupled nMOS: 3.65 mV on 30 seeds
  at tt (a copy of the bench with ideal clocks and the clock generator instanced first, checked against the
  bench within 0.5 mV on every seed).
- **Decision over budget at ss (0.50 ns).** The NAND and buffer path took about 290 of the 450 ps. Fix: wider NAND
  input pMOS (W = 1), no dummy inverter, a stronger tail, a W/L = 14 input pair rather than L = 1: 0.476 ns at ss
  (budget 0.5). A W = 2 NAND pMOS was faster but doubled the hysteresis.
- **Open: latch power 72 uW a latch at tt against 51.5 uW** (1.7 mW for 33). The reset energy of x and y is
  dominated by the 7 um2 pair's drain junction and triode channel; at 3.5 um2 it was 46 uW but failed the offset.
  This topology, with the kit's mismatch, does not reach 4 mV and 51 uW together; the converter's power row
  (25 mW) has room for it. Stands in signoff/pending (row latch_power).
- **Open: memory at the 5 kohm / 100 fF stand-in source.** Hysteresis 4.4 mV at ss (0.4 at tt), and 2 mV of the
  differential kickback is left at the next lclk rise at ss. Not yet measured on the real array (the trip bench
  sees it in the real chain).
- **Cosimulation: a 34-bit input vector does not work.** ngspice 45's ivlng writes bit n of a port wider than 32
  bits to bit n mod 32 (clk landed on bit 1 with t30). Fix: one d_cosim input list split by the wrapper over two
  ports of at most 32 bits (ctl[2:0], therm[30:0]) and one output port (dout[5:0]); benches/fosca_encoder_cosim.sv.

## Encoder hardened (rtl/fosca_encoder.sv, flow/)

Figures from the OpenROAD flow (benches/flow.py in build/flow, sky130hd, 4.0 ns, CORNERS slow fast), run while the
encoder was hardened; each run's slacks from its own final report with extracted parasitics.

- **The clock tree's detailed placement failed (DPL-0036).** On a 90 x 90 um core the two-stage encoder filled
  90 % after timing repair. Fix: a 130 x 130 um core (46 % in the final design).
- **Hold and removal with inputs that may change at the clock edge.** With therm, scan_en and rst_n given a
  minimum input delay of 0, rst_n's removal missed by 0.34 ns at placement (the slow corner's removal time of
  0.72 ns) and the hold repair after the clock tree made no move on -0.96 ns. Cause: the constraint, not the
  circuit: therm changes no earlier than lclk rises (D1 = 1.3-1.5 ns after clk, architecture "Clock schedule"),
  and the benches change scan_en and rst_n 2 ns after an edge. Fix: a window from 1.0 ns after an edge to
  1.0 ns before the next for all three, written into the encoder's contract.
- **Scan capture through two gates and a fan-out of 31 on scan_en.** therm reached the scan register through a
  multiplexer and the mode logic: -0.54 ns of setup slack at placement (slow). Fix: the scan register loads therm
  at every edge until the mode flag (scan_en registered) freezes it; therm meets one multiplexer selected by a
  register, scan_en none. The same contract, the same testbench.
- **Encoder stage 2 over 4.0 ns at the slow corner.** With the sorter's 10 levels in stage 1 and its last 5 with the
  read-out in stage 2, the final report gave -0.80 ns of setup slack at the slow corner (h_q to code[0]: a
  dfrtp_1 clock-to-output of 0.77 ns and an or4_4 of 1.15 ns), the same with an ABC delay target of 2000 ps.
  Fix: three stages (levels 1-7, 8-14, the last with the read-out), latency 3, which the architecture allows:
  +0.2125 ns at the slow corner, hold +0.2485 ns at the fast, 0 DRC violations (190 s).
- **Open: rst_n's removal at the slow corner, -0.047 ns** in the same run (the hold row is judged at the fast
  corner, +0.2485 ns). The flow's hold repair did not move it.
- **Open: encoder power 3.94 mW at the fast corner (2.70 mW at the slow)** against the architecture's 1 mW, in
  the same run, with OpenSTA's default switching activity: sequential 44 %, clock 42 %, logic 14 % (the two-stage
  encoder gave 3.24 mW). 132 registers clocked at 250 MHz; the scan register now loads at every edge in normal
  mode. Not a row; the converter's power row is the analog part's.

## Preamplifier array (fosca_preamp, fosca_array)

Figures from benches/array.sp (the real ladder and bias, held inputs from ideal sources that follow the
ladder's transfer, no mismatch), run while the array was designed.

- **Preamp gain only 3.5 with L = 0.15 pair devices.** The Early voltage is about 0.9 V and two drains load each
  output. Fix: L = 0.18, then L = 0.25 (below).
- **Unfolded W = 60 pairs settled in 2.1 ns.** A full-scale step moves every output together, so the averaging
  resistors do not speed it up; each output settles with its own preamp's R_out C, and the drain and Miller
  capacitance was large. Fix: drains folded (two 16 um fingers sharing a drain), W.L kept at 8 um2 (W = 32).
- **L = 0.18 at ss: least gain 3.44 and F 2.17, both under budget.** I_U falls about 26 % at ss and the ladder's
  gain drops to 0.90. Fix: L = 0.25: least gain 3.85 and F 2.26 at ss.
- **A first-guess R_T of 2.4 kohm left the end thresholds 0.6 LSB off**, no better than the open ring. Fix: a
  sweep of R_T (l = 20..1280) and of the closing resistors (l = 11..55): R_T = 73 kohm, closing halves 4.9 kohm;
  the closing resistors do most of the work.
- **Open: the termination does not hold 0.05 LSB at all three corners.** End-threshold error 0.048 / 0.099 / 0.083 LSB
  at tt / ss / ff (ring opened: 0.57 / 0.56 / 0.59). For every setting swept the end thresholds move about
  +0.07 LSB from tt to ss and -0.09 LSB from tt to ff: the bias current moves +-30 % over the corners, which moves
  gm/Id and so the preamps' linear range. The setting is centred between the corners. Needs a termination less
  dependent on the corner, or a smaller I_U spread. Stands in signoff/pending (row array_end).
- **Open: tail headroom at the lowest tap at ff (-77 mV against Vdsat + 50 mV).** The pair's Vgs with body effect is
  about 0.73 V; with the T/H's lower common mode at ff (r0 = 0.84 V) the tail is in triode. The architecture budgets
  the headroom at ss, where it is +106 mV; thresholds are unaffected (the pairs are balanced at their own
  thresholds), only the end gain drops.
- **Bench traps of ngspice's control language** (array bench): `$k-16` reads as a variable named `k-16`; `e` is the
  constant 2.718; vectors belong to the plot that made them (`{$plot}.name` reaches an earlier one).
- **Closed in the second issue (C8): a measurement hook in the drawn cell.** The array bench measures the averaging factor F with a named 0 V
  source (vos8) in preamp 8's ip input, inside fosca_array. It is no kit device, so the mismatch draw order is
  unchanged, but an ideal source cannot be drawn: F must be measured another way (e.g. from mismatch samples)
  before the array is laid out.

### Corners and mismatch closed (second issue)

- **C9: the ring's dummy latch loads were smaller than a latch's input.** xdl1/xdl2 are now the latch pair's device
  (nfet W = 10, L = 0.7), on the closing resistors' midpoints cpn and cnp.
- **C8: bench hooks in the drawn cell.** fosca_array carried vos8 and the ring/lt/lc parameters. Fix: the array is written
  by scripts/gen_array.py from one description, with no hook; the same script writes the array bench's variants
  (benches/fosca_array_variants.spice: the ring opened, and 1 mV added in preamp 8's ip), on a renamed copy of
  fosca_preamp so that they stand whether the product is the schematic or its extraction.
- **One resistor unit.** Loads (3 units), averaging (2 units), closing resistors and R_T are now all res_high_po
  w = 2.85, l = 11 (1.4 kohm), so the layout is one matched array; a half unit is two units in parallel. The load grew
  from 4.13 to 4.19 kohm (+1.5 %).
- **Termination, attempt 2 (the first cut's sweep was attempt 1).** With the new loads, equalisers and C9's dummies,
  the first cut's R_T and closing resistors left the ends 0.06-0.08 LSB off at tt. Sweep (scripts/term_sweep.py, DC,
  no mismatch, end thresholds k = 1, 2, 30, 31): at tt, NT = 30/52/90 units of R_T and NC = 2/3/4 units a closing
  half gave worst errors 0.05-0.32 LSB, NC = 3 and 4 bracketing zero; NC = 3.5 (a parallel pair at the end)
  with NT = 52: +0.004 / +0.046 LSB at tt, +0.088 / +0.099 at ss, -0.088 / -0.009 at ff (worst 0.099); NT = 90:
  0.029 / 0.072 / 0.124. Taken: NT = 52, NC = 3.5. As in attempt 1 every setting moves by about +0.09 LSB from tt to
  ss and -0.09 LSB from tt to ff, so no fixed passive setting holds 0.05 LSB at all three corners (the best worst
  case is about half the 0.18 LSB spread). Cause, by analysis: the constant-gm bias holds gm, so the preamps'
  overdrive, and with it their linear range against the fixed 50 mV preamp spacing, follows the bias current's
  +-30 % over the corners; how much of the missing neighbours' pull the interface amplifiers must supply follows
  that range. A termination that follows it needs a bias with constant overdrive (then gain moves) or an R_T that
  tracks the overdrive (a MOS resistor): not tried. Stands in signoff/pending (row array_end) with its figure.
- **C2: the array's memory at lclk.** Each preamp now has a pMOS equaliser (W = 4, L = 0.15, about 0.9 kohm) across
  its outputs, driven by eqb from the clock generator (low in track, released about two gate delays after the
  sampling instant). pMOS, because the outputs sit at 1.1-1.3 V. The settle bench at ss with it (work tree, first
  cut's T/H and ladder): 0.31 LSB (0.37 before); the worst reading, k = 31, is 138 mV at the latch input after the
  opposite full-scale step against 112 mV a period later: about 7 mV at the converter input, the size design review
  C5 estimated for the hold node following the recovering follower at ss. The equaliser removes the array's part;
  the rest is the T/H's (C5, front end).

- **Threshold sigma over its budget (1.8 mV at the pins): 2.04 / 2.13 / 1.96 mV at tt / ss / ff.** Sigma bench
  (benches/sigma.sp: bias, ladder and array with mismatch, DC crossings from a slow ramp), 10 samples a corner
  (`signoff sim -j 2 --out build/sig_CORNER signoff/fosca_flash.toml sigma --corner CORNER --samples 10`), split by
  scripts/sigma_split.py with the latch bench's 3.40 mV (20 seeds, tt): array 1.86 / 1.94 / 1.80 mV, of which the
  ladder taps 0.10 mV and the preamps (after averaging) the rest; latch over the least gain 0.83 / 0.89 / 0.78 mV.
  Cause: the architecture's 1.15 mV for the preamps after averaging assumed a smaller mismatch coefficient than the
  kit's. With the latch bench's measured ~5.5 mV.um a device, a W L = 8 um2 device is 1.94 mV, a pair 2.75 mV, the two
  pairs of a preamp 3.9 mV at the held differential, 4.2 mV at the input, and 1.84 mV after F = 2.3: the bench's
  figure. Meeting 1.15 mV would take pair devices of about 20 um2 (2.6 x the gate capacitance on hp/hn and the drains:
  acquisition and settling, both already tight). Not done. What the DNL row sees is the sigma of adjacent-threshold
  differences, which averaging correlates: 0.054 / 0.057 / 0.051 LSB a code (same runs), so (0.5 - 0.1)/0.057 = 7
  sigma: the DNL row keeps its margin. The INL row (0.75 LSB) is about 9 sigma of 2.1 mV away.

### Second issue: the chain's memory and the trip search

- **Settling at lclk still over 0.1 LSB with the equalisers (row settle), three attempts.** Settle bench at ss (work
  tree, schematic array, front end of this issue): 0.21 LSB with 1 pF on each tap, 0.24 LSB with 0.3 pF (cap_mim
  12 x 12), 0.16 LSB with none (signoff/dev configurations pointing at edited copies of the cells in build/; not
  committed); 0.13 LSB at tt with 1 pF. Before the equalisers it was 0.37 LSB at ss. The error's sign is the same for
  every tapped latch on a side: after the opposite full-scale step the first sample reads beyond the second (an
  overshoot, about 2.5-4 mV at the input), which fits the T/H's rising follower pulling its hold node on through Cgs
  after the sampling instant (design review C5) more than a lag in the array, whose outputs now start each hold from
  balance. The tap capacitors stay (they cut the latches' kick on the taps from 72 to 8 mV, th_span at tt). Not closed;
  stands in signoff/pending with its figure.
- **The one-session trip search (C7) does not converge within 150 clocked periods.** Two rounds on a branch of its own
  (trip-bench, not merged): one ngspice session a sample with sources changed by `alter` (expansion measured at
  3.3-6 s, not the 48 s the tool notes give), settling measured after clock start, a staircase on the held-mode
  crossings, prior-guided bisection. At tt samples 1 and 2 every trip point stayed wider than 0.5 mV after 150 periods
  (one useful decision a period; about 4 bisections a trip point after the staircase need about 175 periods), and two
  runs of one seed with different level histories put trip points 4-5 mV apart (latches 19, 20, 29). A run of
  fosca_core at a fixed input near threshold 3 (60 periods, tt, reads at each lclk rise) shows no slow drift of vbn,
  vbp or the taps after the second period, but the latch-input differential read at lclk moves by +-5-10 mV period to
  period (1-2.5 mV at the input), in a pattern that repeats every three periods at a fixed input: most likely the
  transient's own error at its 0.2 ns step bound (not checked with a tighter one), which the search's resolution and
  the C7 check (0.02 LSB) would sit under. The sign-off keeps the first cut's search (slow ramp bracket, held-mode
  correction, three bisection passes, extension passes), now with one period a level in the bisection passes and the
  C7 settings from the environment; C7 (one session, 150 periods, 0.02 LSB between the two runs) stays open.

- **Trip bench: the held-mode correction read the equalised slope.** With the clock held low the converter tracks and
  the array's equalisers are on, so the ramp pass's latch-input slopes are about a tenth of the held gain, and the
  five held-level readings divided by them gave shifts of up to +-43 mV (trip with no mismatch, tt/ss/ff, work tree):
  bracket centres far off. Fix: each held level reads the latch and its neighbour one LSB away, and the held gain is
  their difference over 25 mV; the shifts became -5 to +5 mV.
- **Noise bench: the contributor it printed no longer existed** (`xarr.xp8.xrn`, after the preamp's loads became three
  units), and the row was not measured. Fix: it prints a ladder strip's contribution (the ladder stays schematic).
- **The drawn array's extraction in the converter's benches made the sign-off run too long.** With fosca_array's
  layout key in fosca_flash.toml a trip sample's first clocked pass took 6.8 min for 33 periods (about 12 s a period)
  on a loaded machine, against about 7 s a period for the schematic core similarly loaded (a 60-period run at a fixed
  input); the extension passes, each a new deck, cost 3.5-5 min each. Summed over 33 trip runs the sign-off run came to
  over two hours, past CI's 120 minutes. The converter's benches simulate the schematic array again; the extraction is
  simulated by the array's own bench (signoff/fosca_array.toml). Stands in signoff/pending (extracted.converter).
- **Runs of this issue that timed out** while the machine ran more simulations than it has cores: the scan bench at tt
  (20 min limit), th_hd3_120 at ss (20 min), the sim bench at tt and `make sim CORNER=ss TEMP=-40` (60 min). No figure
  came from them; the sign-off configuration now doubles every time-out (patience = 2).

- **Trip bench: a trip point left unbracketed after seven passes (tt seed 6, latch 23; clean-clone CI run's log).**
  Its bracket centre was 184.4 mV and the trip point lay outside +-6 mV; with the probe of an unconfirmed end, an
  outlier's chain is probe, extension, then three bisection passes: five extra passes against EXTRA_PASSES = 4. The
  bench printed nan and the rows dnl, inl and missing_codes fail on it, as the rule says (never a pass). Fix for the
  next issue: EXTRA_PASSES = 5 (cost only for outliers) or the model's thresholds as the bracket; not changed in this
  cut, so that the sign-off run repeats the logged runs.

### Third round (this issue's landing): the trip bench's own noise, and its cost

- **Latch decisions near a trip point were set by the simulator's time step, not by the circuit.** fosca_core at tt,
  no mismatch, a fixed input 0.5 mV above threshold 16, 30 periods, every latch's input differential read 100 ps
  after lclk reaches 90 % of vdd and latch 16's decision read each period (decks in /tmp generated from a trip pass
  deck, not committed): at the default reltol 1e-3, latch 16 decided 1 in only 20 of 28 periods (bypass on, step bound
  4 ns) and in 19 of 28 (no bypass, step bound 1 ns), and the saturated inputs of latches 8 and 24 (about +-440 mV)
  jumped by up to 60 mV from one period to the next; at reltol 5e-4 and 1e-4 it decided 1 in 28 of 28 at +0.5, +0.2
  and +0.1 mV, latch 16's input held within 0.15 mV (5e-4) and 0.02 mV (1e-4) and latch 8's within 1.5 and 0.5 mV.
  What sets it is the time step's error bound (reltol x trtol), not the Newton tolerance: reltol 1e-4 with trtol 70
  was as noisy as the default (decided 1 in 14 of 28 at +0.1 mV), trtol 30 was clean, and so were reltol 1e-3 with
  trtol 1 or with Gear integration (xmu 0.4 was not: 13 of 28). So every trip figure before this round carried a noise of about
  +-1-2 mV at the input: the sign-off's DNL and INL, the systematic DNL of 0.24 LSB, the C7 pair's 4-5 mV moves and
  the "pattern that repeats every three periods" above. Full trip runs at tt with no mismatch: the old and new benches
  at 1e-3 put trip points up to 4.2 mV apart; at 5e-4 against 1e-4 (same search) up to 2.05 mV apart, DNL 0.164
  against 0.062 LSB. Fix, as far as the sign-off's time allows: the trip bench (and the settle bench, which shares
  its deck) at reltol 5e-4; 1e-4 costs about 1.7 x as much a period (2.4 x the iterations of 1e-3 against 1.4 x),
  which with 30 trip runs would put the sign-off run past CI's 120 minutes (docs/cost.md). So the trip figures carry
  an error of the bench of up to about 2 mV (0.08 LSB) a trip point, stated in signoff/pending with the trip rows; C7
  stays open. The sim bench's ramp (five samples a code) and the scan bench's inputs (12.5 mV from the nearest
  threshold) are coarser than this noise and keep the default.
- **The ramp-and-five-levels bracket replaced by a clocked pass 0.** Pass 0 is now a staircase of 33 levels on the
  nominal thresholds, clocked as the bisection passes are, reading each latch's decision and input differential; the
  held crossing c_k centres the bracket. Read at one moment the crossing is not the decision: at 5e-4 the decided trip
  points lay from -2.5 to +4.2 mV of c_k read 100 ps after lclk reaches 90 % of vdd, and up to 9.6 mV off at other
  moments (six compared, tt, no mismatch); at 1e-4 with c_k read 100 ps after lclk's mid-rise the miss ran smoothly
  from -2.3 mV (k = 3) to +2.2 mV (k = 31), a gain of about 0.6 % between the crossing and the decision.
- **A bracket of +-5 mV with two halvings needed probes, at two periods a level.** A clean-clone CI run of that
  search (stopped after the tt samples, its per-run logs): eight tt samples took 3-6 passes and 107-198 clocked periods,
  because a trip point in the outer half of the bracket left one end of it unconfirmed by any reading, and each probe
  and extension pass read two periods a level. Fix: the search starts at c_k and steps from its readings (2.5, 2.5, 5,
  10 mV ...) toward the side they point to, halving once two readings of opposite sides lie within twice the step,
  so every bracket's ends are readings and no probe is needed; one period a level, two only after a step of more than
  2 LSB (tests/test_trip_search.py on a stand-in chain).
- **The sign-off run's cost (the last CI did not finish in its 120 minutes).** A clocked period of fosca_core cost
  4-5 s (tt, one thread, 3-6 runs on 8 cores) and the trip search took 6-7 decks a sample, each with 400 ns of idle at a
  1 ns step bound; the accurate time step above costs about 1.6 x more a period. Fixes: device bypass and a step bound
  of one clock period in the trip, scan and sim decks (a quarter off a clocked period, two fifths off the idle start:
  20-period profile runs, tt); pass 0 a clocked staircase in place of the slow ramp; the stepping search above; the
  project rows trip_sys and trip_sys_inl (three more trip runs) out of the sign-off run again
  (signoff/pending: trip.systematic). Measured after: docs/cost.md and the README's run.

- **`make test` starved its own side runs.** With the project's tests and the drawn array's run at nice 10 beside the
  sign-off run, a clean-clone CI run (6,789 s, the converter's sign-off ended SIGNOFF OPEN) failed `make test`: the
  planted R6 trip run hit the test's one-hour time-out and the array bench at ff its 40 minutes, both waiting for a
  core while the 30 trip runs held all eight. Fix: nice 5, the test's time-out 3 h, fosca_array's patience 3; not yet
  run in CI.

### Fourth round: one ngspice session a sample

- **Each pass a new deck; the search's levels fixed a pass ahead.** The bench ran pass 0 and 3-7 search passes, each a
  deck of its own with its netlist expansion and 400 ns idle start (about 16 s a deck in the clean-clone CI run's
  logs: a pass of 8 periods took 74 s, one of 33 took 254 s), and a pass's levels were chosen before it ran, so a
  latch found early still had its levels in the next pass only if the search had asked for them. Fix (design review
  C7, architecture's trip bench): one ngspice session a sample (`ngspice -p`), one transient that stops 2.3 ns after
  every clk rise; there the bench reads the latch inputs of that sample and the decisions of the one before, and sets
  the next sample's level by `alter` of a DC source. A level change by a 100 ps PWL (`alter @vid[pwl]`) in place of
  the DC step changed nothing (50 periods of the same levels: 5,852 accepted and 2,225 rejected time points against
  5,892 and 2,159): a quarter of the steps are rejected in any case, at the latches' edges.
- **The held crossing read 100 ps after lclk reached 90 % missed the decided trip points by -8 to +10 mV.** With the
  staircase placed on the crossings of that reading (first one-session run, tt, no mismatch: 139 periods), the levels
  alternated from one latch to the next: read inside the latch's integration, a preamp tap's and an interpolated tap's
  differentials differ in shape (secant gains about 4.1 and 2.4-2.9 across the LSB below the crossing), and their zero
  crossings missed the decided trip points by a pattern of alternating sign (4.4 mV rms). Read as lclk rises through
  10 % or 50 % of vdd (a run of the same search with all three readings, tt, no mismatch), the differential is linear
  over +-3 LSB (about 105 mV an LSB) and its crossings follow the decided trip points along a smooth trend, from
  about -3 mV at k = 2 to +5 mV at k = 28 (50 %: 2.4 mV rms about their mean, 1.0 mV about a straight line). Fix: the
  latch inputs are read at lclk's half-way rise; each latch's crossing is the straight line through its two
  differentials nearest zero, and the staircase's level adds the decided-minus-held difference of the latches found
  nearest it (a line in the latch index through up to six within six latches). The first version's constant shift,
  estimated from the staircase's decisions alone, ran away once a few latches needed three readings (stand-in chain,
  tests/test_trip_search.py); it stays only for the staircase's first latches.
- **Big steps doubled the search's readings.** Sweeps over the latches still open, after the staircase, jumped two LSB
  or more from level to level, and each such reading took an unread period first. Fix: the search's readings are
  interleaved with the staircase (a staircase level, then the open latch whose next level lies nearest), the staircase
  waits while more than two latches near it are open, and a latch far behind waits for the end; BIG_STEP went from 2
  to 2.5 LSB so that the interleaved levels (one staircase step of two LSB back up) take no unread period: the settle
  bench's error after a full-scale step (0.14 LSB at tt), scaled to a 2.5 LSB step, is under 0.02 LSB, and the C7 pair
  (docs/review.md) is the check. Result at tt, no mismatch: 90 periods, 8.9 min on a machine with two other runs
  (DNL 0.131, INL 0.190 LSB; the first one-session run's trip points lie up to 2.70 mV from these, within the two
  brackets of +-1.25 mV and the tolerance's noise).
- **With mismatch the held crossings still miss by several mV, so the search takes 89-129 periods.** At tt sample 2
  (work tree) the held crossings missed the decided trip points by -6 to +8 mV (latches 28-30: +6 to +8 mV), against
  -3 to +5 mV along a smooth trend with no mismatch; the latch's own offset over the array's gain is about 0.7 mV
  sigma (latch bench), so most of it is something the snapshot at lclk's half-way rise does not see (not traced this round).
  A latch whose staircase level misses by more than 2.5 mV takes three to five readings. Not mended this round: the
  sign-off's samples take 89-129 periods (row trip_periods, at most 150, met).
- **The warm-up's settling test never passed at ss.** It watched latches 15-17 at vid = 0; latches 15 and 17, one LSB
  off their crossings (+-125 mV at the latch), jitter by +-3 mV from sample to sample at ss (+-1 mV at ff) at the
  bench's tolerance, so the warm-up ran its 12 samples unsettled (ss, no mismatch) while latch 16, at its crossing,
  held within 0.1 mV from the third sample. Fix: the test watches latch 16 alone, where the error matters.
- **`make mc SEEDS=10` stopped before its table.** Typed on a clean clone (this round, after the CI run), it ran the ten
  trip runs (every trip point found) and then stopped with exit 2: `signoff sim` exits 1 whenever a row it prints is
  missed or not measured, and model_dnl is not measured until the model exists, so the Makefile never reached
  scripts/collect.py and the per-seed table. tests/test_spec_commands.py runs each command only up to its first
  simulation, so it could not see this. Fix: the mc target accepts exit 1 from `signoff sim` (any other exit stops
  it) and collect.py refuses a trip run that left no trips.csv (a run that did not finish).
- **A looser step bound in the T/H benches is the bench's, not the circuit's.** th_hd3 with a 40 ps step bound in
  place of 10 ps (work tree, tt and ss, 3.5 min a run beside four other runs; 8-9 min at 10 ps in the clean-clone CI
  run): HD3 -55.2 against -62.2 dBc at tt and -51.6 against -53.4 at ss (the CI run's figures at 10 ps). The figure
  moves with the bench's step, so the bound stays at 10 ps and the cost stays.

### Fifth round (the model's issue): the model's block runs on fosca_core

The trip bench runs the model's block runs first on its own draw (benches/blocks.py, design review R7) and prints
model_dnl_error_lsb. Each attempt below is a work-tree run `signoff sim signoff/fosca_flash.toml trip --corner X
--samples 2` (samples 1 and 2 of the sign-off's seeds), unless it says otherwise.

- **The series sources' sign.** vos_k runs from op_k (+) to li_k (-), so `alter v.xcore.vosK dc = v` lowers latch k's
  input differential by v; the first session code added it. Fix: CoreSession.advance takes volts added at the latch
  input and writes their negative.
- **Attempt 1: one parallel bisection of the 31 sources at vid = 0 (the plan's R7 fix as written) cannot work.** At
  vid = 0 a latch k far from the middle sees up to +-0.86 V from the array (saturated; about 90 mV an LSB near its
  crossing), so its source must cancel that much, which moves its input's common mode by up to 0.43 V; those latches'
  inputs then wandered by 10-50 mV from sample to sample and their decisions did not bracket. Only latch 16, at its
  crossing, bisected (to about +-1 mV). (tt, two samples, the previous session's work tree; its run files were lost
  with that machine.) Fix: each latch is bisected near its own threshold: a staircase of 17 levels two LSB apart,
  each level 0.5 LSB from two thresholds, bisects those two latches (about 50 mV to cancel).
- **Attempt 2: the offset as bisected moves with the series source.** Per-level bisection (up to six samples a
  level): model_dnl_error 0.446 and 0.311 LSB at tt; the transistor trip point minus the model's alternated with the
  latch's parity, +2 to +4 mV on odd latches (bisected from below, source about +50 mV) and -1 to -4 mV on even ones
  (from above, about -50 mV); 214 and 215 periods (97 of block runs). Cause: the latch's offset, read at lclk's
  half-way rise, depends on the source it is bisected at (the input's common mode moves by half the source, and the
  array's output still moves after the reading). Fix: three calibration levels bisect latches 9, 10, 17, 18, 25 and
  26 from both sides; their mean slope (offset against source: -0.24 and -0.26 at tt, -0.23 to -0.31 at ss) takes
  every offset back to zero source, where the latch is at its trip point. At tt: 0.231 and 0.260 LSB with up to four
  samples a level (170 and 173 periods), 0.249 and 0.198 with up to three (159 and 146); at ss 0.273 and 0.400 (167
  and 180).
- **Attempt 3: the first sample of a level was wasted.** Its source came from the last level's reading extrapolated
  two LSB with a gain of 4.2 (tt measures 3.6-4.0): the latch's input missed its target by up to 25 mV. Fix: every
  bisection sample stops 150 ps before lclk's half-way rise (as the last reading found it), reads the two latches'
  inputs there and sets their sources, with the motion until lclk that the level's last sample showed; a step of 8
  mV beyond a one-sided bound (the offsets' spread about the last two on the same side is 4-8 mV at the latch); two
  samples a level, up to four while a latch is not bracketed. At ss: 0.287 and 0.529 LSB, 164 and 184 periods (58-59
  of block runs, 98-119 of search), slopes -0.30 and -0.31. These are the settings of the sign-off run.
- **model_dnl is not met, and not within CI's time.** The transistor trip points are found to +-1.25 mV (the search's
  bracket; signoff/pending trip.tolerance), so a code's DNL carries up to +-0.1 LSB from the search alone; the
  model's thresholds carry the offset's final bracket over the gain (+-1 mV at tt; at ss the latches' decisions near
  their offset are noisy enough that four samples leave brackets of 15-30 mV at the latch on a third of them). The
  largest of 30 differences then lies at 0.2-0.5 LSB against 0.15. Brackets of +-0.5 mV on both sides would cost two
  to three more readings a trip point and about four more samples an offset, some 250 periods a sample against the
  architecture's 150, which CI's time cannot pay (docs/cost.md). The block runs also do not shorten the search: the
  model's thresholds miss by 1-6 mV, about as much as the crossing-based predictor's (98-119 search periods at ss
  against 89-129 for the whole of the last sign-off's samples), so row trip_periods is missed too.
- **A latch whose block runs left its offset unbracketed got a model threshold.** In the tt runs with up to three
  samples a level, latch 2's offset was not bracketed (nan) and the model still gave it a threshold. Fix: the trip bench gives that latch no model threshold (nan: model_dnl nan, the row
  missed), and the model bench refuses a core block run with a parameter not found (see also the review's fix below).
- **Open: the draw fingerprint on latch 16 alone is a weak and noisy test.** In the clean-clone CI run on e73d7b1 the
  two fingerprints of ss sample 4 (latch 16's input at vid = 0 before the block runs and after the search, one
  session, so one draw) differed by 1.53 mV against FP_TOL = 1 mV, so its model_dnl printed nan; over the 30 samples
  the difference was under 0.5 mV in 26 and 0.97 mV in one more (ss sample 9). Two draws can also lie close: the
  first fingerprints of four seeds fell within 0.15 mV of each other (0.60-0.75 mV). Not mended this round (the CI
  run's code is the sign-off's): a fingerprint of several latches near their crossings, or a longer second warm-up
  after the search, are the next tries.
- **The model bench's settle block run was a copy of the settle bench's deck with other numerics** (found reading the
  diff at the review): the same level schedule written again, but with device bypass and a 4 ns step bound where the
  settle bench has neither bypass nor more than 0.2 ns, so the model's settle_frac came from a run the settle bench
  does not make. Fix: benches/settle.py's deck() builds the deck for both. Work tree after the fix: the settle bench
  at tt gives 0.1439 LSB as before; the model at ss samples 1 and 2: settle_frac -0.084 and -0.069 % (was -0.10 and
  +0.09 %), SNDR at 120.85 MHz 30.60 and 29.93 dB (was 30.58 and 30.07).
- **The model took "nan" parameters as numbers.** The trip bench masked the resulting threshold afterwards (a special
  case above the model). Fix at the model: its parameter writer refuses a value that is not a finite number; the
  trip bench runs an unmeasured latch on nominal parameters only so that the model runs for the others, and gives
  that latch no threshold.
- **The model's third-order T/H terms did nothing** (docs/model.md): the hold node's history was shifted after the
  step, so its slope and curvature at the sampling instant were zero (a test found HD3 at -243 dBc against the -48.8
  it sets). Fix: the history shifts before the step; tests/test_model.py checks each term's HD3 within 0.5 dB.
- **The sim bench's 33 minutes ended the sign-off run.** One ngspice run (a 136-period ramp and the 64-sample sine,
  217 clocked periods with the encoder cosimulated), dispatched after the trip, model and scan runs. Fix: three runs
  at once (ramp halves and sine; benches/sim.py), 270 s at tt in a work tree. The two ramp halves' own best latencies
  came out 4 and 5 periods: one period is 0.25 LSB of ramp, so a half cannot tell a period of latency from a quarter
  LSB of gain error; the sine can (one period off is about 19 codes of mean error against 0.66). The latency is the
  one that fits all three runs, and the bench stops if the sine's own differs from it or a half is more than a period
  off. Ramp INL moved 0.14 -> 0.17 LSB against the one-deck run (the same input values; samples near a threshold took
  the other code), the other figures by at most 0.02 mW and 0.03 LSB.
- **`make sim CORNER=ss TEMP=-40` stopped on a clean clone of e73d7b1** after its three runs: the ramp halves' best
  shifts were 3 and 5 about the sine's 4, and the post also asked the two halves to agree within a period. At ss -40 C
  the converter's gain error moves the halves' best shifts opposite ways. Fix: each half within one period of the
  sine's shift (which decides), no test between the halves; the post run again on that run's files gave 0 missing
  codes, SNDR 31.71 dB, 0 code errors at the aperture delay, 12.36 mW (datasheet).

### Sixth round (issue: trip points to a third of a millivolt, the converter on its drawn array)

From this round the converter's benches simulate Magic's extraction of the drawn array (design review D8). Each item
names its work-tree run: `signoff sim signoff/fosca_flash.toml trip --corner tt --samples 0` or `--samples 2` (the
no-mismatch point and samples 1 and 2), one thread a run, beside up to eight other runs; the commit named is the code
the run used.

- **The balanced sources did not remove the offset's slope.** With vos<k> and vosn<k> set to +-v/2 (design review D5),
  so the latch's input common mode stays put, the offset as bisected still moved with the series source: -0.23 on the
  extraction and -0.35 on the schematic at tt with no mismatch (the landed search with the balanced sources, the two
  runs side by side), -0.213 to -0.225 in four later runs on the extraction (8a4b596, 7887ebe). So the common mode was
  not its cause; the array's output still moving after the reading at lclk's half-way rise is (the latch decides on
  more of it than the reading holds, in proportion to what the source cancels). Kept: the calibration levels, which
  take every offset back to zero source.
- **The confirmed search (D4) with offsets to width (D5), attempt 1 (8a4b596).** Offsets bisected until their brackets
  are 4 mV wide at the latch (+-0.5 mV at the input), nan when wider after up to eight samples; then the search latch
  by latch from the model's thresholds, an unread period after every step over 10 mV, each decision read at its own
  sample's late stop, every trip point in a bracket of 0.6 mV (+-0.3 mV). The model's DNL against the transistors'
  came to 0.050, 0.094 and 0.119 LSB (tt no mismatch, samples 1 and 2; from the runs' trips.csv, since the bench printed
  nan for its draw check, below): under the 0.15 LSB limit, where the landed method gave 0.13-0.53. Cost: 238-245
  clocked periods a sample (block runs 86-97, search 137-143 of which 31 unread periods), 962-1,017 s a sample.
- **Attempts 2-4 (7887ebe, cb4a7fb, 893dc56): cheaper, and a draw check that works.** The first probe corrected by the
  median miss of the last three latches found, every read level on a 0.6 mV grid (so the trip_settings change cannot
  move a trip point of a chain without noise: the stand-in chain's test), the bisection centred by the slope, one
  calibration level in place of three, offsets to 6 mV: 272-290 periods a sample (block runs 82-100, search 131-161,
  the check 38-52), 1,158-1,299 s a sample at tt; model DNL error 0.096 and 0.117 (7887ebe), 0.150 and nan (cb4a7fb: an
  offset left wider than 4 mV, so that latch had no model threshold). The draw check: block-run levels re-read once
  after an unread period moved 2.6-3.3 mV input-referred (the chain's memory of the search's last level, 0.6 V away:
  design review D1); latches 8 and 24 settled at or half an LSB off their thresholds moved up to 1.55 mV and often
  did not settle within 12 periods (their readings jitter by up to +-4 mV at the latch from period to period at a
  fixed input, tt sample 1), and one run passed the session's 300 samples and stopped; latch 16 alone at vid = 0
  moved 0.01-0.08 mV. The trip_settings pair of cb4a7fb was stopped unfinished when the clean-clone CI run began.
- **Why the sign-off does not run it.** At 240-290 periods and 4.1-4.3 s a period on the extraction under CI's load, a
  trip sample costs 17-21 minutes. The clean-clone CI run on ba553ca, with the landed search (137-186 periods a
  sample), took 6,620 s, its 33 trip sessions 483 of its 955 wall core-minutes (docs/cost.md); the confirmed search at
  about 1.6 x the periods, with the model bench's block runs and trip_settings grown alike, would by estimate add some
  400 core-minutes: about 165 minutes of 8 cores, past CI's two hours. The landed search costs 143-184 periods. The D4 method's floor is
  about 31 unread periods + 62 confirming readings + the block runs (about 55 at the least), and the model missed
  the trip points by about 1 mV rms (0.7 mV rms after the running correction), so most latches took four readings,
  not two. So the sign-off keeps the landed search and block runs (with the balanced sources), and D4, D5 and
  model_dnl stay open (signoff/pending). The method is in the history at 893dc56 for a faster machine or a cheaper
  chain model; its cost was not brought under 150 in four attempts.
- **settle on the extraction.** The settle row, missed on the schematic (0.144 LSB at tt), is met on Magic's extraction
  at every corner: 0.081 / 0.083 / 0.057 LSB at tt / ss / ff (CI run on ba553ca); the same code on the schematic and
  the extraction side by side at tt gave 0.144 and 0.075 (work tree, 8a90529). Not explained: a netlist with 3 % of the
  wiring capacitance moved to ground moved single latches' settle readings by up to 0.074 LSB (docs/cost.md), so the
  bench's figure is sensitive to small changes of the array's loads, and its margin to 0.1 LSB is not large.
- **The numerics (D6).** The same search (7887ebe) at tt with no mismatch, reltol 1e-4 without device bypass against
  the sign-off's 5e-4 with bypass: trip points up to 1.26 mV apart (0.05 LSB), 0.67 mV rms, mean -0.02 mV, with a
  trend from -1.2 mV at the bottom to +1.3 mV at the top (a gain difference); DNL 0.038 against 0.070 LSB, INL 0.090
  against 0.057; the model's thresholds moved up to 1.42 mV; 2,264 s against 1,163 s (1.95 x). The sign-off's
  numerics alone carry about 0.7 mV rms of the trip points: larger than the 0.5 mV (0.02 LSB) that trip_settings
  asks, whichever search is used.

## The whole converter (fosca_core and its benches)

- **Every latch read 1 in the first whole-converter runs.** The benches started the clock 40 ns after the supply
  ramp, while the bias still started up (it settles in 174-281 ns over the corners): the preamp tails carried no
  current, every array output sat at vdd, the latch inputs were equal and the kickback decided. The first trip
  bracket was wrong the same way (thresholds 1-6 compressed to 13 mV apart). Fix: every bench on fosca_core holds
  the clock low for 400 ns after the ramp (the T/H tracks meanwhile), and a row (bias_settle, 350 ns) guards it.
- **A .dc of the whole core took 12 s a point** (dynamic gmin stepping failed at every point; the latches and the
  clock generator's one-shots are bistable), so the architecture's .dc bracket would have cost three hours a
  sample. Fix: the trip bench brackets with a slow transient ramp, up and down, with the clock held low.
- **The clocked trip points lay up to 10 mV inside the tracked crossings at the ends**, outside a 5 mV bracket: nine
  trip points unbracketed (nan) at tt with no mismatch. Cause: the switch's charge injection depends on the input,
  so the held gain is about 2.7 % off the tracked gain (the front end's own benches saw the same: 0.953 against
  0.928). Fix: the trip bench's ramp run also clocks the converter at five held levels and reads the input
  differentials of latches 1, 9, 16, 23 and 31 at lclk's rise; the bracket centres move by the held-mode shift
  (+10.2 mV at -374 mV, -10.5 mV at +374 mV at tt) and the bracket is +-6 mV. With it, trip at tt found all 31.
- **Residual between bracket centre and trip point up to 4.9 mV at tt with no mismatch**, in a pattern (negative
  below mid-scale, positive above): the clocked chain has a dynamic shift the five-point correction does not follow.
  The trip bench's +-6 mV bracket holds it, with little room for mismatch: an unbracketed trip point prints nan and
  fails (never passes); if one shows at ss or ff the bracket needs more points or width.
- **Systematic DNL of the clocked chain, 0.23 LSB at tt with no mismatch** (trip, 4 passes), against 0.04 LSB from the
  array's DC crossings and a 0.1 LSB budget: widths from 18.7 to 28.2 mV. Not yet understood: candidates are
  kickback into the ladder taps (2 kohm mid-ladder since the ladder current was halved), the latches' memory (their
  bench: 0.4 mV hysteresis at tt, 4.4 mV at ss) and the T/H's acquisition. Open.
- **Bench error: `lt` is an operator in ngspice's control language** (less than): the scan bench's `if lt gt vh` read
  garbage and counted every bit as differing. Fix: the measure is named latv.
- **The locked row scan_code bounds code_error from above only**, so a converter that reads low passes it (the first
  scan run printed code_error = -16 and the row said met). Fix: a project row scan_code_low bounds it from below.
- **Open: settling at lclk (second review, case 1).** The settle bench at tt: latch inputs 0.22 LSB (input-referred,
  by the least array gain 3.5) from final at lclk's rise after a full-scale step, at k = 31 (0.12 at k = 1), against
  0.1 LSB. The T/H's slewing (its acquisition miss) and the array's settling (1.22 ns for a full-scale step at tt,
  1.49 at ss in the array bench) add up within D1 = 1.4 ns. Stands in signoff/pending (row settle).
- **Superseded in the second issue (C7 stays open): readings of short trip passes right after the clock starts are not those of the full passes.**
  Trip at tt, seed 1 (the ten-seed trip run): latch 15 read 0 at -23.6, -20.6 and -19.1 mV in the three full
  passes (31 levels each) but 1 at -33.8 mV in the fourth pass, whose 5 levels begin two warm-up periods after the
  clock starts; the trip bench calls that inconsistent and prints nan (a missing code): it fails, never passes.
  Cause, by reading the runs: in a full pass the levels near mid-scale come some 30 periods after the clock
  starts, in a short extension pass 3 periods after; something in the chain (ladder taps or bias loaded by the
  latches' kickback, which starts with the clock) has not settled by then. Fix for the next issue: more warm-up
  periods before the first level (cost: 2 s a period a pass), and a bench that measures how many the chain needs.
  The trip figures of this cut keep two warm-up periods, so that the sign-off run repeats the ten-seed run.
- **Closed in the second issue (C9): the dummy latch-input loads on the closing resistors' midpoints were smaller than a latch's input.**
  fosca_array's xdl1/xdl2 are nfet W = 4, L = 0.5, sized for an early latch; the final latch's input pair is
  W = 10, L = 0.7 (found by reading the diff at review). The ring's two midpoints see less gate load than the
  k-numbered nodes. Fix in the next issue (resize to the latch's pair, rerun the array and trip benches); the
  first cut's figures are with the smaller load.
- **Open: the end thresholds at lclk (design review D2).** The ends bench (benches/ends.py, 1c401ea: fosca_core clocked at 250 MS/s, DC levels 10 mV apart, each latch's crossing on the straight line through
  its differentials at lclk's 50 % rise, referred to the ladder's line by v(hp) - v(hn) and r17 - r0 read 30 ps
  before that rise, as th_span reads held levels). `signoff sim signoff/fosca_flash.toml ends --corner tt`, work tree
  of 1c401ea, extraction, no mismatch: end_err_lsb 0.0511 against 0.05 (errors -0.039 / -0.028 / +0.051 / +0.049 LSB
  at k = 1 / 2 / 30 / 31, all outward; crossings -375.97 / -350.71 / +351.28 / +376.23 mV), the four level pairs
  of each crossing within 0.23 mV of each other; the array bench's DC figure at tt on the extraction is 0.0628.
  The figure rests on where the held differential is read: the T/H's hold node is not still while the array
  decides. Read in the first version of the bench's deck run in ngspice with its vectors written (not committed;
  tt, extraction, vid = -0.38 V): v(hp) - v(hn) jumps from -351.3 to -334.3 mV at eqb's release (1.2 ns before
  lclk), comes back to -349.6 mV 30 ps before lclk's 50 % rise, -353.2 mV at it (the latches' kick) and -371.3 mV
  100 ps after. The same crossings referred at lclk's 50 % rise give 0.19 LSB (outward), 200 ps before it 0.06 LSB
  (inward); at the pins, against (k - 16) 25 mV with the chain's gain in, 0.47 LSB: the held differential's slope is
  2.68 % under the ladder's span at lclk (401.2 mV there, 404.2 mV at DC before the clock). The review's figures
  (ideal held inputs, a stiff source) put latch 1 at -368.6 mV and latch 2 at -342.7 mV on the extraction, inward.
  Not separated: the array's kick into the hold node (its input capacitance and eqb's coupling, design review D3)
  from the termination and the taps' memory (D1). Not retuned this issue (termination, layout unchanged).
  Since the figure moves from 0.05 to 0.19 LSB with the bench's own reading instant, it is the bench's, not the
  circuit's, and no row takes it: array_end stays on the array bench's DC crossings (the row's figure before this
  round). A reference that does not move with the instant is still to be built (for example the chain's clocked
  crossings at the pins with gain and offset fitted out of the middle latches, or the review's ideal held inputs).
  Built since: the ends bench's mode held (section "D2, the ends at lclk" below).
  Seen beside it (trip bench, ff, no mismatch, work trees of 48a0047, one run each): the decided trip points of
  latches 1 and 2 sit 0.19 and 0.14 LSB off the straight line through latches 3-29, and 0.01-0.03 LSB off it with
  the taps from ideal sources (the taps' entry above), while the block runs' clocked crossings of latches 1, 2, 30, 31
  sit within 0.04 LSB of their line with the real taps and 0.08-0.13 LSB off it with the ideal ones.

## Layout (fosca_array drawn, layout/fosca_array.tcl)

Figures from `make lvs` (signoff's drc, lvs and pex of signoff/fosca_array.toml) and its pex netlist
(build/signoff/fosca_array/netlists/fosca_array.spice), wiring capacitance only, as extracted.

- **LVS passes that were not true.** Magic's `load fosca_array -force` read the cell that the previous run had
  written, so every run after the first drew over the last one and old vias hid new faults; found when a moved
  via showed twice. Fix: the script deletes its .mag files before it draws. The next clean run showed the
  open ends below.
- **66 dummy resistors with one end open (LVS).** A via place off the 5 nm grid (pad centre 6.4975 um from the unit's
  centre) rounded to a via1 under its least size. Fix: every via place on the grid; straps drawn from the pads' own
  edges.
- **Metal1 spacing: 0.02 um notches** where 2.0 um straps met 2.045 um resistor pads, and the tails' vbn contact over
  their centre strip. Fix: straps the pads' height; the contact between strips.
- **Metal1 least area:** the unused gate pads of the L = 0.25 fingers (0.067 um2 against 0.083). Fix: grown.
- **The held inputs coupled to the equalisers' clock.** In the first track order hp lay between eqb and hn: pex gave
  54 fF hp-eqb (none on hn, so the eqb edge after the sampling instant kicks the held differential) and 53 fF hp-hn.
  Fix: eqb, vbn, hp and hn each between vss shields: hp-eqb 2.8 fF, hn-eqb 5.9 fF, hp-hn 1.4 fF.
- **Drains not shared.** The pairs were first drawn as four nf = 1 fingers in the order A B B A, each its own
  diffusion: 4.64 um2 of drain a finger (pex), 18.6 um2 on each output against the schematic's 9.3 (two fingers
  sharing a drain). Fix: each pair is one four-finger diffusion A B B A, the B fingers sharing the centre drain;
  gate A is looped on metal1 round the pair's left, gate B taken on metal2 to a metal3 line on its right (the
  generator's gate contacts alternate below and above the fingers). Now 13.9 um2 on each output. Open: the A
  fingers' drains are the unshared outer diffusions, 1.5 times the schematic's drain area stays.
- **Wiring load against the schematic (odd outputs 31 fF each).** Metal3 from each preamp through both resistor
  rows to the top edge, where the latches would sit, and the averaging link; even outputs (the mids) 6.5 fF;
  hp, hn 182 and 186 fF (the T/H's load, whose acquisition row already misses); vbn 455 fF; taps 89-120 fF, a
  third of it between neighbouring taps. Fix, part: row 2 (R_T, closing halves), channel B and the dummy latch
  loads moved below the input buses, away from the latches' edge, so every output leaves across row 1 only
  (odd 27.7 fF, even 2.9 fF); the pairs' drain strips carry metal1 only over their middle 20 % (li the rest),
  since full-length metal1 beside the source strips was 9.2 fF of each output's wiring (now 5.6). Odd outputs
  22.2 fF, even 2.9 fF; the whole cell 3643 fF from 3986 (pex of `make lvs`).
- **Open: the drawn array settles slower than its schematic.** A development copy of the array bench's transient
  (full-scale step -0.4 to +0.4 V at 0.1 ns, equalisers released at the step, ideal held inputs; time until each latch
  input stays within 0.1 LSB x 3.5 = 8.75 mV; k = 1, 2, 15, 16, 29, 30, 31), tt, no mismatch, NC = 3.5: worst 1.36 ns
  on the schematic, 2.05 ns on the pex netlist before the fix above, 1.98 ns after it (k = 1; k = 15: 1.13 schematic,
  1.87 before, 1.70 after). The array bench itself on the extracted array after the fix (`signoff sim
  signoff/fosca_array.toml array --corner tt`): settle_ns 1.95, settle_lin_ns 1.83, gain_min 4.05 (its row met). The
  same netlist with the odd outputs' wiring removed gives 1.85 ns (k = 15: 1.26), with the interface outputs' (ap0,
  an0, ap17, an17) removed 1.80: both the odd outputs' own 22 fF and the ring's ends (ap0 87 fF, ap17 69 fF, most of
  it the two tracks that close the ring across the whole row) hold it back. With no wiring at all on the odd outputs
  and the ends, 1.59 ns (k = 15: 1.26): the wiring alone cannot bring the drawn array within D1; the drawn drains and
  the schematic's own 1.36 ns leave little room. D1 is 1.3-1.5 ns, so the settle row (already missed, C2) moves
  further off once the converter runs on the drawn array. Next, not tried: the averaging links of channel A (about 27
  um of metal2 on each odd output) shortened by a row-1 order that puts each output's load and both averaging halves
  side by side; and the pairs as a two-row common centroid with shared drains (13.9 um2 of drain on each output
  against the schematic's 9.3). Not worth it: the ring's long tracks moved onto the closing midpoints cpn/cnp (a
  what-if on the pex netlist: 33 fF off ap0, 18 fF off ap17, 21 fF of their coupling, 45 fF onto each of cpn and cnp)
  gave 1.95 ns.


## The commands (Makefile, scripts), as a new user found them (issue 12)

- **A corner meant two temperatures.** `make sim CORNER=ss` ran at 27 C, while `make model CORNER=ss` ran at the
  corner's own -40 C; `make scan`, `mc` and `model` took TEMP and dropped it. Cause: the Makefile set TEMP ?= 27 and
  passed it to sim alone as `--at temp=27`. Fix: no TEMP, no `--at temp` (signoff's corner: tt 27, ss -40, ff 85 C,
  as the locked limits give them); TEMP on make's command line reaches sim, mc, scan and model as `--at temp=X` and
  layout, lvs, flow, test and pytest refuse it in one line; tests/test_make_args.py shows both with `make -n`.
- **`make test` needed pytest and numpy that only .ci/run installed**, so the README's two commands did not set up a
  fresh machine. Fix: the make targets that simulate or test install them with `python3 -m pip` when missing.
- **tests/test_spec_commands.py failed on 126a53c** (8 of 8 converter commands): that commit made sim, mc, scan and
  model draw the array first, and the test's list of steps still expected signoff's call first. Fix: Magic's
  stand-in's step before signoff's in each case.
- **An ngspice session wrote outside the clone**: `ngspice -p` appends every command to $HOME/.ngspice_history.
  Fix: the model bench and each trip_settings session set HOME inside their run folder (the trip bench's session
  in benches/blocks.py is the lead's); the sim bench's batch runs get one too.
- **No progress while a run of minutes ran**: `signoff sim` prints a bench's figures only when it has ended. Seen
  with a probe command bench: its flushed lines reach RUN/command.log as they are printed. Fix: scripts/follow.py
  follows those logs and prints each `progress:` line; the sim and model benches print such lines. A plain deck
  shows none: signoff's ngspice start-up file sets norefvalue (`set norefvalue`; and `unset norefvalue` in a
  deck's .control did not bring the report back in a probe deck), so ngspice reports no simulated time there.

## D3, the ends' wiring (redraw)

Design review, third landing, D3. Runs: the array bench (`signoff sim signoff/fosca_flash.toml array --corner tt`;
its post prints the extraction's node loads), the settle and ends benches (`signoff sim signoff/fosca_flash.toml
settle|ends --corner tt`) and `make lvs`, each on 6e65b15 (main's layout, drawn in a clone of it) and on da0069a
(work tree d3), all on Magic's extraction of the array, tt, no mismatch.

- **The ring closed across the row on the positive outputs.** Each end's serpentine in row 2 held R_T and a whole
  closing resistor (an0 - cpn - ap17 on the left, an17 - cnp - ap0 on the right), so the track that closed the ring
  ran on ap0 across the whole row and on ap17 across two thirds of it: ap0 86.49 fF against an0 38.07, ap17 68.8
  against an17 29.96, 23.16 fF between ap0 and ap17; odd outputs 21.73 / 22.18 fF, even 2.91 / 2.82.
  Fix (layout/fosca_array.tcl, the schematic unchanged): each closing resistor split into its halves at the two
  ends (an end holds its R_T and the half on each of its outputs, both halves' midpoint ends towards the centre),
  so only cpn and cnp cross the row; every channel-B track between vss shields at 1.5 um pitch (cpn and cnp with a
  shield between them: cpn = -cnp for a differential signal); an end's p and n tracks over the same span; even
  outputs on the same metal3 stub as odd ones; the last column's metal3 lines at 3u / 8u like the first's.

  | figure (tt) | 6e65b15 | da0069a |
  |---|---|---|
  | ap0 / an0 / ap17 / an17 (fF) | 86.49 / 38.07 / 68.8 / 29.96 | 43.14 / 43.19 / 46.51 / 45.58 |
  | ap0-ap17; cpn / cnp (fF; cpn, cnp: the same sums on `signoff extract`'s netlist) | 23.16; 4.79 / 5.05 | 0; 27.24 / 26.79 |
  | odd op1 / on1; even op2 / on2 (fF) | 21.73 / 22.18; 2.91 / 2.82 | 21.94 / 22.39; 4.48 / 4.31 |
  | cell; wiring (make lvs: drc, lvs, pex pass) | 619.38 x 89.08 um; 3643 fF | 619.38 x 99.47 um; 3716 fF |
  | array: end_err / dnl_sys / inl_sys (LSB) | 0.0628 / 0.0376 / 0.0376 | 0.0628 / 0.0377 / 0.0377 |
  | array: gain_min; avg_factor | 4.174; 2.415 | 4.175; 2.418 |
  | array: settle_ns (k = 1); settle_lin_ns (k = 30, 31) | 1.922; 1.038 | 1.882; 1.088 |
  | settle: settle_err_lsb (worst k) | 0.0812 (k = 20; k = 24 0.0746) | 0.0756 (k = 24; k = 20 0.0531) |
  | ends: end_err_lsb; at lclk; at the pins | 0.0511; 0.190; 0.471 | 0.0744; 0.214; 0.495 |

- **Open: what the redraw lost with the ap0-ap17 coupling.** The 23.16 fF that the old tracks put between ap0 and
  ap17 was doing work. What-ifs on the benches' own netlists (the extraction's capacitors edited, the array
  bench's deck and benches/ends.py rerun by hand, one ngspice thread): main's extraction without that capacitor
  gives settle_lin_ns 1.082 and settle_ns 1.882, as the redraw (so the redraw's 50 ps on k = 30, 31 is this
  coupling, not its loads); the redraw's extraction with 23.16 fF added between ap0 and ap17 gives ends
  end_err_lsb 0.0322 and 0.166 at lclk, with 11.58 fF each between ap0-ap17 and an0-an17 0.0352 and 0.174 (array
  settle_ns 1.910, settle_lin_ns 1.058). A drawn capacitor across the ends is a change of the schematic, not of
  its wiring, and would need its own corner runs: not done here (design review D2). The two runs' lclk_after_clk
  differs by 18 ps (1.4132 against 1.4311 ns) on one clock generator's schematic, so the ends bench's readings at
  lclk carry some of the solver's steps: its differences of 0.02 LSB here are of that order.
- **The equal stubs cost a little and do not equalise the loads.** Of an odd output's 22 fF the stub to the top
  edge is about 1.6 fF (what the same stub adds to an even output); the rest is the preamp's own drains, its
  output lines and the averaging link of channel A. The redraw with its even stubs drawn as before (a clone of
  da0069a with that one change; the array, settle and ends benches at tt): settle_ns 1.874, settle_lin_ns 1.076,
  k = 15 1.642 ns (1.882, 1.088, 1.656 with the stubs); settle_err 0.0789 LSB (0.0756); ends end_err 0.0685, 0.198
  at lclk (0.0744, 0.214). Kept, as the review asks (every latch input sees the same stub and neighbours), at 8-14
  ps on the array bench. The settle bench's single readings move by up to 0.067 LSB between these layouts (k = 24:
  0.0088 against 0.0756) with lclk_after_clk 1.4065 against 1.4311 ns, so this bench does not tell apart the
  settle_err of main, the redraw and this variant (0.0756-0.0812 LSB).
- Not changed: eqb's coupling to hp and hn (1.53 and 3.58 fF, as before).

## D2, the ends at lclk (design review, "Review of the third landing")

Runs: `signoff sim signoff/fosca_flash.toml BENCH --corner C [--schematic]` in work tree d2 at the commit named, no
mismatch, on the array's extraction unless "schematic" is said. The termination's, the narrow strips' and the
over-range tries ran in copies of that tree under /tmp, each cell written by `python3 scripts/gen_array.py --nt N
--nc M`, `--narrow 4` or `--overrange` with `--out` (none committed as the product). The work tree d2 branched from 6e65b15,
before the D3 redraw: its extraction is the layout drawn before it, and the sign-off's figures on the redrawn array
are the CI run's (README).

- **The clocked end crossings moved with the bench's own reading instant** (the ends bench above, 0.05-0.19 LSB).
  Cause: it read the held differential on the real T/H's hold node, which is not still while the array decides.
  Fix: mode held (benches/ends.py, bench ends_held). The T/H stays with its outputs unloaded. An ideal switch on phs
  (1 ohm into 1 pF) samples vid, and stiff sources put it on the ladder's line: hp, hn = (r0 + r17)/2 +- vh/2 (r17 -
  r0)/0.425. So the crossing at lclk belongs to the array and the latches alone and is read on vid: only the latch
  inputs are read. In the first version the held value was the line's value at the sampling instant. The span falls
  1.1 % from there to lclk (406.0 to 401.5 mV, the taps' kick, D1), and that version put 0.15 LSB of ladder gain on
  the ends (0.40 LSB in all). It is still printed, as end_err_span_lsb. The ladder's span is set to the held transfer
  at lclk (fosca_ladder), so the held value now follows the line that the latches see.
  - Resolution on a known answer (ends_held_standin, b02d418, tt). The real array stays, unloaded. An ideal stand-in
    feeds the latches, with thresholds at (k - 16) 25 mV + 1.3 / -3.7 / +6.1 / -2.2 mV. Every crossing came within
    0.00004 LSB of its threshold, and the level pairs within 0.012 mV. A first stand-in without the array crawled
    at 44 ps steps through the idle start (one probe of its deck, stopped after 5 minutes). With the array unloaded
    it ran in 101 s.
  - Independence (b02d418). ends_held at tt: 0.228 / 0.231 / -0.238 / -0.241 LSB at k = 1 / 2 / 30 / 31
    (end_err_lsb 0.2409, level pairs within 0.064 mV). ends_held_alt (warm-up of 8 periods, latches read 30 ps
    earlier): 0.236 / 0.232 / -0.238 / -0.246 (0.2458). At ss the two runs gave 0.3233 and 0.3194. No crossing moved
    more than 0.008 LSB. At ss the first read level moved 6.7 mV at the latch input from the last warm-up period
    (0.5 mV with 8 periods), without moving the crossings. In the same run, the latches read 30 ps before or after
    lclk's 50 % rise gave 0.2449 and 0.2354.
  - Against the review's failing case: x1 / x2 were -370.86 / -345.24 mV on the schematic (review: -370.8 / -344.5),
    and -369.30 / -344.22 on the extraction (review: -368.6 / -342.7). All four ends sit inward.
  - Row array_end now takes ends_held.end_err_lsb, with NT 52, NC 3.5: 0.2409 / 0.3233 / 0.2257 LSB at tt / ss / ff
    (tt b02d418, ss and ff eabd4c7; the DC figure was 0.063 / 0.121 / 0.101).
- **Termination, attempt 3: tuned on the clocked crossings (tt).** With the first version of the mode, referred to
  the line at lclk, at k = 1 / 2 / 30:

  | NT, NC | k = 1 / 2 / 30 |
  |---|---|
  | 52, 3.5 | about 0.25 / 0.25 / -0.25 |
  | 52, 4 | 0.287 / 0.273 / -0.280 |
  | 20, 3.5 | 0.296 / 0.292 / -0.306 |
  | 80, 3.5 | 0.234 / 0.241 / -0.240 |
  | 84, 1.5 | -0.161 / 0.005 / -0.005 |
  | 40, 1.5 | -0.127 / 0.030 / -0.033 |
  | 86, 2 | -0.030 / 0.077 / -0.080 |

  NT 90 does not fit row 2 of the layout (NT + 2 x a closing half's slots <= 90). NC moves k = 1 about twice as
  fast as k = 2, and NT moves both alike, so the two knobs cannot zero both ends. The best balance lies near NC 1.9,
  and the layout takes 1.5 or 2. Final mode with NT 86, NC 2 (6d4b33f): tt -0.049 / +0.058 / -0.057 / +0.046
  (0.0575 LSB), ss 0.1385, ff 0.1517; on the schematic tt 0.1342, ss 0.1322. With NT 52, NC 3.5 on the same figure:
  0.2409 / 0.3233 / 0.2257. `make layout && make lvs` passed with NT 86, NC 2 (drc, lvs, pex).
  Not taken: eabd4c7 puts NT 52, NC 3.5 back. With NT 86, NC 2 the array bench's DC crossings miss two rows that
  pass today (tt, extraction): array_dnl_sys 0.124 (0.038 with NT 52) and array_inl_sys 0.209 (0.038). Its DC
  array_end becomes 0.293 (0.063), and the least gain 4.075 (4.174). The clocked and the DC crossings want
  different terminations. With the DC rows on clocked crossings too, NT 86, NC 2 would be the choice. Even then k = 1
  moves +0.14 LSB from tt to ss and -0.10 to ff. As in attempt 2, the bias current moves +-30 % over the corners, so
  no fixed setting meets 0.05 at ss and ff.
- **R_T from narrow strips (schematic, tt).** The kit's res_high_po takes w = 0.35, but the layout script draws only
  the 2.85 um unit (R_T would need a narrow-strip serpentine in layout/fosca_array.tcl). Tried: four strips of
  w = 0.35, l = 17.28, each 18.16 kohm at tt against 1.396 kohm a unit (one op). That is the same 72.6 kohm as 52
  units, with about a tenth of the perimeter and a seventieth of the area. With NC 3.5: 0.126 / 0.158 / -0.158 /
  -0.126 LSB (0.1584), against 0.1904 with the units. The 0.03 LSB gained matches the review's ideal-R_T estimate
  (3.4 -> 2.7 mV). Not enough alone; not taken.
- **One over-range preamp beyond each interface amplifier (an attempt, schematic).** The cell is fosca_array_or
  (`gen_array.py --overrange`, bench ends_held_or), with 20 preamps. p = -1 sits on rm1 / r18 and p = 18 on
  r18 / rm1: one ladder segment beyond each end, from ideal sources (rm1 = r0 - (r17 - r0)/17, r18 likewise; the
  ladder itself is not extended). The strings, the ring and R_T move to the new ends. Against the product on the
  same bench:

  | corner | NT, NC | with the over-range preamps | product |
  |---|---|---|---|
  | tt | 52, 3.5 | 0.140 / 0.137 / -0.134 | 0.166 / 0.190 / -0.189 |
  | tt | 86, 2 | 0.0694 | 0.1342 |
  | tt | 86, 1.5 | -0.007 / +0.042 / -0.041 / +0.008 (0.0421, met) | |
  | tt | 86, 1 | 0.0858 | |
  | ss | 86, 1.5 | 0.1336 | |
  | ss | 86, 2 | 0.1660 | 0.1322 |
  | ff | 86, 1.5 | 0.0596 | |
  | ff | 86, 2 | | 0.2778 |

  With its own termination it meets 0.05 at tt alone. The worst case over the corners halves (0.134 against
  0.278 on the schematic), but at ss it does no better than the product. Adopting it would take:
  - a ladder of 19 segments (end followers on rm1 and r18 with references 25 mV wider on each side, or taps beyond
    the followers fed by the correction currents);
  - two more preamps in the array and its layout (about 11 % more area, hp/hn load and preamp current; the T/H's
    acquisition row th_acq already misses);
  - the DC rows run on it.

  Not taken.

## D1, the taps' memory (second round)

Work tree d1 (from 6e65b15). Each run is the taps bench at tt, `signoff sim signoff/fosca_flash.toml taps --corner
tt` (`--schematic` where said; else the array extracted), on a copy of the work tree in /tmp with the cell patched
in the copy only, unless a commit is named. pair = mem_pair_lsb (row tap_memory, at most 0.02), tap = mem_lsb,
startup = startup_lsb, all in LSB.

- **As committed** (extracted): pair 0.196, tap 0.148, startup 0.0002, vbn moves 1.19 mV at a change; on the
  schematic array 0.184 / 0.145 / 0.0001. A preamp's figure follows a bow along the ladder, largest at preamp 3
  (r3 - r14).
- **vbn has no share.** vbn from an ideal buffer (VCVS) of the bias's own output diode, so the tails neither load
  nor kick it (extracted): pair 0.200, tap 0.154, startup 0.0002.
- **The ladder's resistance: a quarter off for half of it.** Four branches a segment (R_L halved, I_L doubled), R_R
  halved alike (extracted): pair 0.148, tap 0.123, startup 0.0000. Not the R x (charge a period)/T scaling, which
  would halve it: 0.75 is the ladder's slow mode decaying faster over one period (e^(-T/tau) 0.74 -> 0.54, tau 13 ->
  6.5 ns). The taps take a charge step at each change, which the slow mode returns; the 0.45 V changes move the mean
  of r13 by ~3.3 mV over a period, on a ripple of ~12 mV peak to peak at the clock.
- **Cause: the reference devices' Cgd.** Ideal capacitors from each preamp's rp to on and rn to op (cross-coupled
  neutralisation of the reference devices' Cgd), in every preamp of the schematic array. 7.7 fF (two fingers; 3.75
  to 3.9 fF a W = 16 L = 0.25 finger over bias, AC run at tt): pair 0.043, tap 0.077. 10 fF (with the four-branch
  ladder): pair 0.003. With today's ladder: 9 fF pair 0.0199, tap 0.078; MIMs of 10.1 fF (w = l = 2.1 um) pair
  0.006, tap 0.078, startup 0.0002.
  What cancels is ~1.3 x the small-signal Cgd (why, not separated); the residual scales with the error (0.184 x
  0.24 ~ 0.044 at 7.7 fF). The single-tap figure left (~0.08) is common to the taps and cancels in a preamp's
  reference; the taps' ripple at the clock grows from ~12 to ~18 mV peak to peak, as it would if the outputs'
  common-mode move now reached a tap through both capacitors.
- **Attempt in the ladder, not taken** (8378260, reverted in 20790f9). Four branches a segment and 2 pF a tap (the
  slow mode as before), the end corrections re-counted for I_L doubled with I_R kept (23.5 / 21.5 I_R). On the DC
  operating point (the ladder with fosca_bias) r0 / r17 moved +0.2 / +0.7 mV at tt, +0.7 / -2.0 mV at ss, +1.6 /
  +1.2 mV at ff. Extracted: pair 0.112, tap 0.077, startup 0.0074. With 7.65 fF MIM neutralisation (schematic):
  pair 0.033 with four branches and 1 pF, 0.026 with 2 pF (startup 0.0039). Not taken: short of 0.02, ~0.09 mW more
  (the ladder ~1.11 mW against its 1.1 mW in the architecture, section Budgets), less start-up margin (ss already
  sits 0.033 LSB from final at 400 ns with 1 pF), and neutralisation meets the row without it.
- **Neutralisation on the drawn array, from outside it** (MIMs from r_p to on_(2p-1) and from r_(17-p) to
  op_(2p-1) for preamps 1-16, in a copy of fosca_core; preamps 0 and 17 drive no port, so they are left out):
  10.1 fF pair 0.0246, tap 0.063; 12.1 fF (w = l = 2.3 um) pair 0.0168, tap 0.067, startup 0.0002, clockstart
  0.048. The remaining bow peaks at preamp 5 (r5 - r12).
- **Trip bench with no mismatch at tt**, `signoff sim signoff/fosca_flash.toml trip --corner tt --samples 0`:
  as committed (extracted) DNL / INL 0.092 / 0.091, 148 periods; with the 12.1 fF MIMs on preamps 1-16 0.092 /
  0.163, 138 periods (10.1 fF: 0.104 / 0.197, 146). Warm-up settled in 3 periods in each. The span widens by 8 mV
  (the kick had pulled it in), but thresholds 1-2 and 30-31, which the interface amplifiers' unneutralised outputs
  reach through the averaging, move 3.5-4.8 mV, less than thresholds 3-11 and 23-29 (2.4-7 mV): an S in the INL
  against the end-point line, -0.16 / +0.14 LSB. On the schematic array with all 18 preamps neutralised (10.1 fF
  MIMs in fosca_preamp; `--schematic`) every threshold moves out, the ends too (k = 1 by 7.8 mV): DNL / INL
  0.204 / 0.175 against 0.174 / 0.166 unchanged, 137 against 160 periods.
  The taps from ideal buffers (a VCVS from each ladder node r0..r17, so they take no kick at all; extracted):
  DNL / INL 0.106 / 0.192, 142 periods, a bow in the upper half (+0.19 at threshold 22). So at tt the kick had been
  cancelling part of another bow: with the kick taken away (ideal taps) or neutralised, row trip_sys_inl (at most
  0.15) is missed at tt on the extraction. That bow's cause is not separated (at ff the same ideal taps took the INL
  from 0.235 to 0.086: front end, the taps carry earlier levels).
  On the schematic array (`--schematic`, all 18 preamps): ideal taps 0.122 / 0.107 (160 periods, span 771 mV);
  7.7 fF 0.117 / 0.103 (158, 775 mV); 9 fF 0.115 / 0.107 (146, 775 mV); the 10.1 fF MIMs 0.204 / 0.175 (137, 777
  mV). Up to 9 fF the static thresholds follow the ideal taps; at 10.1 fF they do not (not separated).
- **Fix (schematic only, not committed: fosca_array's schematic and its drawing change together).** In fosca_preamp,
  a capacitor from rp to on and one from rn to op, ~9 fF each on the schematic at tt: row tap_memory 0.0199 (no
  margin) and trip DNL / INL 0.115 / 0.107 against 0.174 / 0.166 as committed (schematic); 10.1 fF MIMs
  (`sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1`) reach 0.006 but move the trip to 0.204 / 0.175. The layout would need
  two MIMs in each of the 18 preamps, the interface amplifiers included (the S above), each crossing a tap to the
  opposite output, the bottom plate on the tap (which carries 1 pF; the outputs set the settle row) and the top plate
  on the output. Their value comes from a sweep on the extraction of both the taps and the trip bench (for the memory
  about 12 fF there for preamps 1-16, against 9-10 fF on the schematic; the difference not separated). Not run: ss
  and ff (MIM against gate-overlap capacitance over corners; ~10 % of error is ~0.02 LSB), the settle bench (each
  output gains ~10 fF), and R_R's length on th_span with the kick gone.

## D1, Cgd neutralisation drawn

Design review, third landing, D1 (row tap_memory: the taps carried 0.196 LSB of earlier levels on a preamp's
reference at tt, 0.148 on one tap). Runs, each `signoff sim signoff/fosca_flash.toml BENCH --corner tt` on Magic's
extraction of the drawn array, no mismatch (trip with `--samples 0`), in work tree nz: e2f4fc2 (both MIMs
w = l = 2.1) and 81a4eb4 (XCNA 2.0), against main's recorded figures and one trip run of c674d22 in a copy of it.

- **Cause and fix.** The equalisers' release and the saturated preamps' output swing reach the ladder taps through
  the reference devices' Cgd (XMA2a/b: rp to op; XMB2a/b: rn to on), differently for each pattern of saturated
  preamps, and the 1 pF tap capacitors carry that into later periods. Fix (cells/fosca_preamp.spice): a MIM from
  each reference gate to the other output of its pair, XCNA on-rp and XCNB op-rn (sky130_fd_pr__cap_mim_m3_1), so
  the two outputs' opposite swings cancel on the tap. The starting size came from separating runs on the array's
  schematic this session (taps bench with `--schematic` on a copy of main with the two capacitors; figures as
  reported, not rerun here): mem_pair_lsb 0.006 LSB at w = l = 2.1 (about 10 fF), 0.0328 at 1.8 (7.65 fF).
  The kit's model is (c0 c1) with c1 the metal3 bottom plate and c0 the capm top plate; Magic extracts the capm
  node first and make lvs matches, so the bottom plate (the larger parasitic to substrate) sits on the tap.
- **Drawn** (layout/fosca_array.tcl): both MIMs of a preamp in its column, above channel A and below row 1's
  metal4 vss strap, between the vdd line and the on line; the vss grid has no metal4 there, so no strap is broken.
  No dummy MIMs at the ends. `make lvs`: drc, lvs and pex pass; the cell stays 619.38 x 99.47 um; wiring_fF
  3716.1 (c674d22 in a copy), 3855.9 (e2f4fc2), 3854.4 (81a4eb4).
- **The drawn wiring neutralised pair A more than pair B.** The pex netlists' capacitors at p = 1 (c674d22 ->
  e2f4fc2): rp-on 0.27 -> 2.24 fF and rp-op 0.79 -> 0.90 beside XCNA (1.86 fF net more neutralisation); rn-op
  0.15 -> 0.78 and rn-on 0.94 -> 1.43 beside XCNB (0.14 net). With both at 2.1 the trip bench's thresholds spread
  outward (below). Fix: XCNA w = l = 2.0 (9.5 fF against 10.4; 2.0 is the least the kit's Magic generator draws:
  asked for 1.9 it drew 2.0, and make lvs failed on w); 81a4eb4's pex: rp-on 2.19 fF.

  | figure (tt, extraction) | main, as recorded | e2f4fc2 (2.1 / 2.1) | 81a4eb4 (2.0 / 2.1) |
  |---|---|---|---|
  | taps: mem_pair_lsb (row tap_memory, max 0.02) / mem_lsb / startup_lsb | 0.196 / 0.148 / 0.0002 | 0.0079 / 0.0796 / 0.0002 | 0.0031 / 0.0666 / 0.0002 |
  | taps: kick_dc_mv; vbn_mem_mv | | 1.652; 1.198 | 1.355; 1.159 |
  | array: loads ap0 / an0 / ap17 / an17 (fF) | 43.14 / 43.19 / 46.51 / 45.58 | 44.98 / 45.35 / 49.02 / 48.37 | 44.98 / 45.29 / 49.02 / 48.31 |
  | array: loads op1 / on1; op2 / on2 (fF; the extraction's capacitors, the MIMs not counted) | 21.94 / 22.39; 4.48 / 4.31 | 24.25 / 24.87; 4.60 / 4.31 | 24.25 / 24.81; 4.60 / 4.31 |
  | array: end_err / dnl_sys / inl_sys (LSB) | 0.0628 / 0.0377 / 0.0377 | 0.0623 / 0.0375 / 0.0375 | 0.0623 / 0.0375 / 0.0375 |
  | array: gain_min; avg_factor | 4.175; 2.418 | 4.175; 2.466 | 4.175; 2.464 |
  | array: settle_ns (k = 1); settle_lin_ns | 1.882; 1.088 | 1.982; 1.228 | 1.978; 1.220 |
  | settle: settle_err_lsb (row settle, max 0.1) | 0.0756 (k = 24) | 0.0878 (k = 8; k = 24 0.0753) | 0.0507 (k = 31) |
  | ends: end_err; at lclk; at the pins (LSB) | 0.0744; 0.214; 0.495 (worst of k = 1, 2, 30, 31) | k = 2 / 30: -0.090 / 0.113; -0.220 / 0.245; -0.632 / 0.649; k = 1, 31 nan | k = 2 / 30: -0.089 / 0.107; -0.219 / 0.238; -0.603 / 0.622; k = 1, 31 nan |
  | trip, no mismatch: dnl_lsb / inl_lsb (rows 0.1 / 0.15); lsb_mv; periods | 0.1369 / 0.1289; 25.648; 158 | 0.1117 / 0.1959; 26.041; 141 | 0.1224 / 0.1406; 25.957; 139 |

  Main as recorded: array, settle and ends on da0069a (section "D3, the ends' wiring (redraw)" above; same layout,
  cells and benches as c674d22), taps from the clean-clone CI run on a7a5348 (the taps' entry, front end), trip on
  c674d22 in a copy of it this session.
- **Separating runs on the spread** (trip bench with `--schematic`, the array's schematic, tt, no mismatch, copies
  of e2f4fc2): with the two MIMs as in e2f4fc2, dnl / inl 0.140 / 0.110 LSB, the thresholds of the lower half up
  to 0.12 LSB below their ideal place (25.78 mV a code from the middle) and those of the upper half up to 0.12
  above; with the same MIMs from op and on to vss instead (their load without the neutralisation), 0.205 / 0.132,
  the lower half up to 0.20 LSB above and the upper half up to 0.20 below. So the spread's sign follows the
  neutralisation, not the added load. The same bench on the schematic without the MIMs was stopped unfinished.
- **Open: the neutralising capacitors cost settling and still spread the clocked thresholds.** Each output carries
  about 10 fF more to its tap: the array bench's settling to 0.35 LSB is about 100 ps later at k = 1 and 130-140
  ps later on k = 30, 31. In the trip bench on the extraction, with both MIMs at 2.1 the lower half's thresholds sat
  0.13-0.25 LSB below their ideal place and the upper half's 0.1-0.26 above (c674d22: within +-0.1), inl 0.196 over
  the row's 0.15; with XCNA at 2.0, 0.07-0.19 below and 0.05-0.21 above, inl 0.141 (dnl 0.122; c674d22 0.137). The
  array bench's DC crossings do not move (inl_sys 0.0375), so the spread is a reading at lclk. One run each, with
  the bench's +-1.25 mV brackets (0.05 LSB) on every trip point; ss and ff were not run. The ends bench reads
  latch 1 between -390 and -400 mV and latch 31 between 390 and 400 mV, beyond its last read level but one, so its
  crossings there are nan on both layouts (its levels end at +-400 mV).

## The redraw and the neutralisation in the clean-clone CI run, reverted

Run: `bash .ci/run` on a clean clone of 4dd2e49 (the ends redrawn, section "D3, the ends' wiring (redraw)", and the
neutralising MIMs, section "D1, Cgd neutralisation drawn"; empty HOME, CI=true, no standard input, 8 cores):
`make test` exit 2 after 4,195 s, SIGNOFF FAIL. Before it, only tt runs of the two changes together and taps, settle
and trip (no mismatch) at ss and ff had been run (a clone of 1ea27e8); no scan, sim or mismatch run.

- **Locked rows missed.** scan_code: one code off at vid = -0.3125 (code 4 for 3) and +0.3125 (27 for 28) at tt and
  ff, none at ss; missing_codes: one at tt sample 10 and one at ff sample 10 (t1 -400.92 and -401.04 mV, outside the
  input's range);
  power and sim_codes no value: the sim bench's post found its three runs' best latency shifts 2, 6 and 4 periods
  (ramp low, ramp high, sine) and stopped, as it must.
- **Cause, as far as the run shows.** The thresholds at the pins spread outward: trip bench, tt, no mismatch, t4
  -313.29 and t28 +313.82 mV against -308.81 and +308.26 in the CI run on 7828c9f, so vid = -0.3125 lay 0.8 mV from
  t4 instead of 3.7. The taps' kick had been shrinking the ladder's span at lclk (section "D2, the ends at lclk": 1.1 %
  between the sampling instant and lclk), and the ladder replica R_R, whose length sets the span, was tuned on th_span
  with that kick in (fosca_ladder's header). With the kick neutralised the span at lclk grows, and the scan bench's
  inputs, half an LSB inside the outer thresholds, fall on them. Not separated: whether the redraw moved the span too,
  and whether the sim bench's disagreeing latencies are the same cause.
- **What the run measured of the two changes** (extraction, every corner): tap_memory 0.0031 / 0.0404 / 0.0310 LSB
  at tt / ss / ff (0.196 / 0.246 / 0.164 before); trip with no mismatch DNL 0.122 / 0.166 / 0.129, INL 0.141 / 0.218 /
  0.121 (the ff bow gone); settle 0.0507 / 0.0857 / 0.0444; array_end on ends_held 0.180 / 0.264 / 0.151; DNL over
  the 30 seeds 0.105-0.248 LSB, INL 0.121-0.377, SNDR (model) 29.62-31.00 dB; trip_settings 0.103 / 0.110 LSB.
- **Fix, not taken this session:** R_R retuned on th_span with the kick gone, then the scan and sim benches at every
  corner before a CI run. Both changes were reverted (aec4880) to the circuit of the two green CI runs (a7a5348,
  7828c9f), since no second CI run after a retune fitted the session; they stand in the history (c674d22, 608d601)
  for the next one.

## The clock schedule when warm (fosca_clkgen at ss 1.71 V, 27 to 85 C)

Runs: the clkgen bench reading every period of three duties (commit dbd10d8), `signoff sim signoff/fosca_flash.toml
clkgen --at temp=-40,27,55,85 --at vdd=1.71,1.8,1.89` at tt, ss and ff (36 conditions), work tree; the sim_sine bench
(`signoff sim ... sim_sine --corner ss --at temp=85`, the array extracted), work tree.

- **Every other hold ended before lclk at ss 1.71 V 55 and 85 C.** D2 -0.233 and -0.227 ns in every other period;
  the converter's 121 MHz sine at ss 1.71 V 85 C: 30 of 64 samples more than one code off (up to 4), SNDR 15.5 dB.
  Cause: chain C (the lclk one-shot's width: three long-L slow stages on 3.4 x 3.4 um MIMs) held lclk high 3.43 ns
  there; q2 then fell only 0.4 ns before the next l1 set it again, too short for chain B's delayed q2 (rr) to fall,
  so rb fell as soon as l1 rose and ended the hold 0.2 ns before lclk. The short lclk of that period let the next one
  be right.
- **The latch repeated its decision in every period at ss 1.71 V 27-85 C and ss 1.8 V 55-85 C** (not in the issue;
  found by the bench's real latch on lclk, 3.5 mV, its sign alternating every period: 33 of 33 periods wrong).
  Cause: lclk low 0.6-0.9 ns there; at ss 1.71 V 27 C the StrongARM's regeneration node dm had risen to 1.53 of
  1.71 V when lclk rose again, and the half-reset latch kept its previous decision.
- **The period margin missed where the schedule was right:** -0.031 ns at ss 1.71 V 85 C (D1 2.07 + D2 1.07 ns).
  D2 from a long-L slow stage on a MIM spread 2.9 x over the range (0.37 ns at ff 1.89 V -40 C, 1.07 at ss 1.71 V
  85 C) against 1.7 x of the latch's decision time (0.26-0.43 ns), so D2 led the decision by only 0.008 ns at ff
  1.89 V -40 C while the period missed at ss 85 C: no size of that stage met both.
- **Why the benches had passed.** They ran at the three corners only (ss at -40 C, where lclk was low 1.26 ns), and
  the clkgen bench read the 4th edges alone: at ss 1.71 V 85 C that period was a failing one, D2 read -0.22 ns and
  the margin 4 - (D1 + D2 + 0.9 ns) rose to 1.25 ns.
- **First fix, not kept.** Chain C's MIMs 2.6 x 2.6 um and chain B as eight short-channel inverters loaded by nMOS
  gates in place of the long-L stage on a MIM (D2 spreads 1.8 x), the device of each stage that carries chain B's
  reset edge the wide one and its detector's pMOS short (L 0.15 for 0.5). Attempts on the grid (least D2 lead, least
  period margin, rr before l1, at the worst condition): symmetric stages, loads L 1: 0.050 / 0.233 / 0.115 ns; loads
  L 1.25: 0.135 / 0.079 / -0.033; the detector short, L 1.15: 0.100 / 0.155 / 0.177; the reset edge on wide devices,
  L 1.15: 0.194 / 0.005 / 0.664; L 0.9: 0.111 / 0.154 / 0.723, no wrong decision at any of the 36 conditions, and
  sim_sine at ss 1.71 V 85 C with no sample more than one code off (SNDR 31.4 dB). But the settle bench at ss (with
  the numerics below) rose from 0.049 to 0.083 LSB: lclk now fell 0.39 ns before the next sampling instant there
  (0.40 ns after it before), and the latches' reset kick, which depends on their decisions, reached the next sample
  (errors of one sign for the steps from +0.4 V, of the other from -0.4 V). At tt, where lclk fell 1.21 ns before the
  sampling instant against 0.60 before, settle went from 0.072 to 0.056 LSB; at ff (1.79 and 1.30 ns) 0.057 and 0.055.
  No size of chain C's slow stages puts lclk's fall 1 ns or more before the sampling instant at ss 1.71 V 85 C (D1
  2.05 ns) and still after the decision at ff 1.89 V -40 C.
- **Fix.** lclk falls when the hold ends: q2 = l1 and q (chain C and the lclk one-shot's latch removed), so the
  latches reset 0.25 ns after track starts at tt, and at least 0.87 ns before the next sampling instant anywhere in
  the range (1.82 / 1.18 / 2.24 ns at tt / ss / ff). Two inverters between q2b and lclk's buffer, the rising edge
  through their narrow devices, give D1 back its value (1.40 / 1.82 / 1.13 ns against 1.40 / 1.80 / 1.13); chain B
  as in the first fix with loads L 1 (L 0.9 left 0.089 ns of D2 lead at ff 1.89 V 85 C against 0.178 of period at ss
  1.71 V 85 C; L 1 shares them: 0.124 and 0.118 ns). Over the 36 conditions: no wrong decision, lclk high 0.68-1.20
  ns, lclk falls 2.31 ns or more before the next l1. Settle (new numerics) 0.056 / 0.076 / 0.064 LSB at tt / ss /
  ff; sim_sine at ss 1.71 V 85 C: no sample more than one code off (1 at most), SNDR 30.0 dB; scan at tt, ss and ff:
  no bit and no code off; the latch bench at ss: decision 0.448 ns, no flip, offset sigma 2.97 mV (work tree).
- **The settle bench's numerics.** Its transient ran at the chain's reltol 5e-4 with a 0.2 ns step bound. On two
  clock generators 8 ps apart in D1 it read 0.081 and 0.116 LSB at tt, one latch's error moving by up to 0.08 LSB, and
  D1 itself varied by +-40 ps from period to period in fosca_core (a constant to 0.1 ps in the clkgen bench). At
  reltol 1e-4 with a 50 ps bound the circuit before and the first fix read 0.072 and 0.057 (0.081 and 0.130 at the
  old numerics), and the first fix at 5e-5 with 25 ps 0.0588 against 0.0571 (no latch more than 0.004 LSB apart), at about the same run time (3.5-5 min). The settle bench now runs at
  1e-4 and 50 ps (the model bench's settle block keeps the chain's numerics). On the clock generator as landed it
  reads 0.072 / 0.049 / 0.055 LSB at tt / ss / ff (work tree, against 0.081 / 0.083 / 0.057 at the old numerics).
- **The clean-clone CI run on fabe5ba: missing_codes at ff.** `bash .ci/run` on a clean clone of fabe5ba (empty
  HOME, CI=true, no standard input, 8 cores): `make test` exit 2 after 4,549 s, SIGNOFF FAIL on the locked row
  missing_codes alone: ff samples 1 and 10 put T31 at +400.7 and +401.3 mV, outside +-0.4 V. The clock rows, settle
  (0.056 / 0.076 / 0.064 LSB), sim_hot (no sample off, SNDR 30.0 dB), scan, power (17.09 mW) and the other locked rows
  were met. Cause, separated: mismatch draws follow instance order, and fosca_clkgen, instantiated first in
  fosca_core, now has other devices, so every later device draws differently for the same seed (ff sample 1's span
  moved +32 mV, sample 3's -18 mV, against 1.5 mV rms with no mismatch). In two copies with fosca_clkgen moved to the
  end of fosca_core, the same draws for the T/H, ladder, array and latches, the clock generator before this round and
  this one give the same missing codes at ff (sample 6: one; sample 8: two) and trip points 1.36 mV rms apart (work
  tree, trip at ff, 10 seeds each): the ends' spread under mismatch at ff misses the specification's window in about 2
  of 10 draws whichever clock generator runs. Not mended in this round (no other work): signoff/pending,
  missing_codes. The same re-draw moved the latch bench's offset sigma at tt from 2.72 to 3.34 mV (20 seeds).
- **The clkgen bench's midpoint operating point** at ff 1.71 V -40 C converged only through ngspice's transient
  fallback (CI on fabe5ba; phsb 68 mV, still track); the transients that follow start from their own operating point.

## The ends' room at ff (codes 0 and 31 under mismatch)

Runs: the trip bench (`signoff sim signoff/fosca_flash.toml trip`, work tree: no mismatch at tt, ss and ff; 10 draws at
ff); the T/H span bench (th_span) at tt, ss and ff; the scan bench at its five inputs and three corners; two scratch
decks, not committed: a DC copy of fosca_core (the clock generator's outputs on dummy nets, so every device draws as
in the trip bench; T/H tracking, equalisers off, lclk low, vid ramped at 0.1 mV/ns near each end, the crossings of
op1 - on1 and op31 - on31) and the bias and ladder alone (.op after a supply ramp, r17 - r0, 60 draws a corner).

- **Codes 0 and 31 left the input range in one or two draws of ten at ff.** T31 at +400.7 and +401.3 mV at ff
  samples 1 and 10 (clean-clone CI run on fabe5ba). With no mismatch the outer thresholds sat 12.5 mV inside +-0.4 V
  at ff (trip bench: t1 -386.3, t31 +386.8 mV), 21-23 mV at tt and ss. No figure printed the ends' room, so a margin
  of about one sigma passed while the ten draws happened to keep inside. The trip bench now prints end_room_mv, and
  row end_room (min 0 at every sample) judges it.
- **Cause, separated: the ladder's span under mismatch.** The DC copy parts each end crossing into the T/H's offset
  and gain, the ladder's tap difference r16 - r1 and the array's own offset at the crossing. Six draws at ff: the
  crossings moved -10.0 to +13.6 mV from no mismatch (385.2 mV); the ladder's span r17 - r0 ran from 385.5 to
  404.6 mV against 394.4 and carried most of it (draw 1, in held millivolts: +9.1 on r16 - r1, +2.9 from the T/H's offset,
  +0.3 from the array; over the T/H's gain 0.909, +13.6 mV at the input); the T/H's offset lay within -2.9 to +2.6 mV and the array's within 3.4 mV of its value with no
  mismatch. The bias and ladder alone: span sigma 7.5 / 8.0 / 7.8 mV at ff / ss / tt. With the I_U subtraction
  (XRBS, XNUP, XNU, XNS) replaced by an ideal copy of XRBS's current, 5.0 mV at ff; with every copy of I_R ideal,
  3.8 mV. So the correction's 2 um2 mirrors in weak inversion, and a subtraction whose error lands whole on
  I_R ~ I_U/2, made most of the ends' spread; the end followers' own Vt most of the rest (an ideal well bias changed
  nothing).
- **Cause, systematic: ff's span the longest.** The DC copy with no mismatch put the tracked crossings at +-386 /
  +-384 / +-385 mV at tt / ss / ff, the ladder's span 3.1 / 3.1 / 2.1 % above the T/H's tracked gain times 0.425 V
  (the 2 I_R beyond I_L of that design); clocked, the held transfer takes about 1.8 % off at tt and ss and adds
  about 0.6 % at ff (th_span's spread over corners, section "The clocked converter's held transfer"), so the span
  was 758 / 754 / 775 mV.
- **Fix.** The correction chain drawn for matching: the subtraction's devices at 4 x the area (XRBS, XNUP W 16 L 2)
  and 8 x (XNU, XNS W 4 L 8); the copies of I_R long nMOS (W 1 L 4, Vov about 0.33 V); the pMOS diode four copies'
  devices in parallel fed 4 I_R. Span sigma, bias and ladder alone, 60 draws: 4.4 / 5.0 / 4.1 mV at tt / ss / ff.
  XRB's drain now sits on the strong-inversion diode (about 0.9 V), so br lies 140 / 180 / 210 mV above r0 at ss /
  tt / ff and I_R against I_L falls from ss to ff, which is the direction the held transfer needs; R_R's strips
  (l = 16, about 56 kohm) set on the trip bench's block runs at the three corners so that ss's gain is nearest 1 and
  ff's lowest (the block runs' end crossings at l = 14, scaled by the ladder's own span at each length, give the
  least room at ss as 20.5, 22.8, 24.9, 26.9, 28.7 mV and ff's gain as -1.0, -1.3, -1.7, -2.0, -2.3 % for l = 14 to
  18; scan's mid-code inputs 3 and 28 lie 12.5 mV from a threshold, so the gain stays within about 2 %). Trip bench, no mismatch: T1 / T31
  -369.7 / +368.9 (tt), -372.9 / +374.0 (ss), -367.4 / +369.2 mV (ff), room 30.3 / 26.0 / 30.8 mV. Ten draws at ff
  with the strips at l = 14 (span 0.3 % longer than landed): T1 -362.0 to -377.1, T31 +368.9 to +377.1 mV, the least
  room 22.9 mV. th_span: gain error +1.41 / -0.91 / +3.77 % at tt / ss / ff, held CM minus ladder centre -5.9 / -2.7 /
  -10.8 mV (20 mV budget). Scan at its five inputs and three corners: no bit and no code off. The start-up at ss:
  span within 0.04 mV of final 300 ns after the supply ramp (bias and ladder alone).
- **trip_sys at tt, missed now.** The trip bench with no mismatch reads DNL 0.175 / 0.105 / 0.134 LSB at tt / ss /
  ff (0.096 / 0.093 / 0.136 on the ladder before, CI on fabe5ba): at tt, T23 lies 4.4 mV below its crossing at lclk.
  With the bench's settings changed (warm-up and periods a level doubled, order reversed) it reads 0.167, and the
  ladder before 0.124 against 0.096 (work tree, both at tt). The crossings' own DNL at lclk is 0.081 against 0.067
  LSB (the LSB 4 % smaller now); the trip points scatter about their crossings by up to 4.5 mV (about 2 mV rms) on
  both ladders, and where the largest falls sets the figure. Not separated further (signoff/pending, trip_sys).
- **The clean-clone CI run on 9e0076f.** `bash .ci/run` on a clean clone (empty HOME, CI=true, no standard input, 8
  cores): `make test` exit 2 after 4,334 s. No missing code at any of the 30 draws; end_room 21.4 / 17.0 / 23.9 mV
  least at tt / ss / ff, the ends' spread about their no-mismatch places 4.7 / 4.9 / 3.9 mV rms (20 values a corner),
  so the room with no mismatch is 5-8 sigma; DNL 0.235, INL 0.361 LSB worst; scan, power (17.08 mW), sim_hot and the
  clock rows met. SIGNOFF FAIL on one item outside signoff/pending: the model bench at ss sample 6 found no T/H
  bandwidth. Its .op before the .ac (clk held low) landed on the clock generator's hold latch's unstable midpoint (qb
  0.76, q 0.68 V, phs low), so the switches were off (why Newton went there in this draw and not in the others was not separated). Fix:
  a nodeset starts that operating point from track (benches/model.py); the same deck then gives f3db 1.529 GHz (1.525-
  1.533 at the other ss samples) and ss sample 1 is unchanged to the last digit.
