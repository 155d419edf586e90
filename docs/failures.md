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
  clk-and-delayed-clk stack; three stages, 130 ps at tt. At ss it is 153 ps, 3 ps over the budget: open.
- **.op with clk held high found a metastable hold latch (q = 0.73 V)**, below chain A's threshold, so the reset
  never fired. Fix: a low-threshold detector at each chain's input; the clkgen bench starts the .op from the
  latch midpoint (.nodeset) and still lands in track.
- **D2 fell to 0.33 ns at ss.** Chain C recovered slowly, so the previous lclk reset blocked the next set. Fix: the
  lclk reset is gated by "not chain A", and chain B starts at the lclk one-shot, gated by chain A. D2 at ss is now
  0.84 ns.
- **Bench error: the clkgen bench's latch-load model conducted DC current (13.8 mW).** Fix: the load devices'
  channels sit on a rail of their own.
- **Open: T/H acquisition misses its budget.** th_acq at tt: 9.8 mV 0.7 ns into track and 6.2 mV at 1.0 ns, against
  2.5 mV (0.1 LSB). Cause: while the follower's output slews (1 mA into about 2.5 pF of array gates and source
  junctions) its Cgs pushes the hold node past the input. Fix candidates: more follower current, less load on
  hp and hn, a smaller follower (costs headroom at ss). Stands in signoff/pending (row th_acq).
- **Open: ladder span about 5 % short at ss and 5 % long at ff.** The ladder's end-follower source currents are
  corrected by a multiple of I_U, which does not track the ladder's real current (res_high_po corner against the
  constant-gm I_U). All thresholds scale together: a converter gain error, not DNL. Fix candidates: halve the
  ladder current, or take the correction from a res_high_po replica.
- **Open: bias power 0.53 mW at ff** (its budget, 0.4 mW, is stated at tt, where it is 0.36 mW).
