taps: the ladder taps at lclk's rise over the periods after a level change (design review D1, the taps' memory)
* The whole converter as transistors (fosca_core) at DC input levels of vid held 10-12 clocked periods each, with
* large changes: +12.5 mV (10 periods, from the clock's start) -> +0.45 V -> -0.45 V -> +12.5 mV -> +0.45 V (12
* periods each): 58 clocked periods. The middle level is half an LSB above threshold 16, not on it: at vid = 0
* latch 16 decides at random and its kick moved the taps by +-0.2 mV from period to period (first run of this
* bench, tt), which is no memory. The level changes 2.3 ns after a clk rise (the settle and trip benches' T_STEP: lclk has
* risen, the T/H tracks again), so the next lclk reads the first sample of the new level.
* Every tap r0..r17 is read as lclk rises through half of vdd (the trip bench's reading instant: the latches
* start). The taps are the preamps' references (preamp i compares hp with r_i and hn with r_(17-i)), so a tap's
* error in volts is an input-referred threshold error; 1 LSB = 25 mV. benches/taps_post.py prints:
*   mem_lsb           the memory: for each level change and tap r1..r16, the largest |tap at lclk in period n after
*                     the change - tap at lclk in the level's last period| over n >= 1 (the first sample counts:
*                     in a running converter every sample follows a level change); max over taps and changes
*   mem_r<i>_lsb      the same per tap; mem_c<j>_lsb per change; mem_n1_lsb, mem_n2_lsb the first and second
*                     period after a change alone; mem_pair_lsb the same on r_i - r_(17-i) (preamp i's threshold, i = 0..8,
*                     the interface amplifier's r0 - r17 too): the figure the row tap_memory judges
*   tail_lsb          the steady state shown: largest |last - second last| and |last - third last| period of a level
*   startup_lsb       taps at the clock's start (400 ns, idle) against their final idle value, from a second
*                     transient of the same deck with the clock held low to 1200 ns (startup_drift_lsb: 1000 ns
*                     against 1200 ns, the idle final's own evidence); clockstart_lsb the first level's memory
*                     after the clock starts (idle to clocked at the first level: the trip bench's warm-up), apart from mem
*   periods           clocked periods of fosca_core in the clocked transient
* Start as the other clocked benches: supply ramp in 5 ns, clock from t0 = 400 ns, 4 ns period.
* Numerics as the settle bench (KLU, reltol 5e-4, step bound 0.2 ns, no bypass option): the figure is a difference
* of tap readings of ~0.5 mV between periods of different history, on taps that move by mV within a period around
* eqb's release; a 0.2 ns bound keeps each reading at lclk within 0.2 ns of a computed time point in every period,
* and device bypass (which skips devices whose terminals moved less than the tolerance) is not asked for: sub-mV moves
* are what is measured.
* The same deck at reltol 1e-4 (tt, a copy of the work tree of d366c16): mem_lsb 0.147 against 0.148 at 5e-4, each
* change's figure within 0.003 LSB, tail 0.005 against 0.008 LSB; the readings moved by up to 0.50 mV, 0.22 mV once
* each tap's mean move is taken out; 1.36 x the clocked transient's time (376 s against 277 s).
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice
.include ../cells/fosca_latch.spice
.include ../cells/fosca_core.spice

.param t0=400n per=4n
vdd vdd 0 pwl(0 0 5n {vdd})
* the clock, gated by clken (1: running; the second transient sets it to 0 for the idle start's final)
vclkr clkr 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vclken clken 0 dc 1
bclk clk 0 v = v(clkr)*v(clken)
vrefp vrefp 0 dc 0.7125
vrefn vrefn 0 dc 0.2875
* vid in volts: changes 2.3 ns after the clk rise before samples 10, 22, 34, 46 (0-based from t0), 20 ps edges
vvid vidn 0 pwl(0 0.0125 438.3n 0.0125 438.32n 0.45 486.3n 0.45 486.32n -0.45 534.3n -0.45 534.32n 0.0125 582.3n 0.0125 582.32n 0.45)
* The differential input from two 50 ohm sources around 0.5 V, as the other clocked benches
bip vps 0 v = 0.5 + v(vidn)/2
bin vns 0 v = 0.5 - v(vidn)/2
rsp vps vip 50
rsn vns vin 50
xcore vip vin vrefp vrefn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 fosca_core
rvid vidn 0 1meg

.option klu reltol=5e-4
.save v(xcore.lclk) v(vidn) v(xcore.vbn) v(xcore.vbp) v(xcore.r0) v(xcore.r1) v(xcore.r2) v(xcore.r3) v(xcore.r4) v(xcore.r5) v(xcore.r6) v(xcore.r7) v(xcore.r8) v(xcore.r9) v(xcore.r10) v(xcore.r11) v(xcore.r12) v(xcore.r13) v(xcore.r14) v(xcore.r15) v(xcore.r16) v(xcore.r17)
.control
set wr_singlescale
set wr_vecnames
* clocked: t0 + 58 periods
tran 10p 632n 0 0.2n
wrdata taps_clocked.txt v(xcore.lclk) v(vidn) v(xcore.vbn) v(xcore.vbp) v(xcore.r0) v(xcore.r1) v(xcore.r2) v(xcore.r3) v(xcore.r4) v(xcore.r5) v(xcore.r6) v(xcore.r7) v(xcore.r8) v(xcore.r9) v(xcore.r10) v(xcore.r11) v(xcore.r12) v(xcore.r13) v(xcore.r14) v(xcore.r15) v(xcore.r16) v(xcore.r17)
rusage
* idle: the same start with the clock held low, to 1200 ns (nothing switches: the trip bench's 4 ns step bound)
alter vclken dc=0
tran 1n 1200n 0 4n
wrdata taps_idle.txt v(xcore.lclk) v(vidn) v(xcore.vbn) v(xcore.vbp) v(xcore.r0) v(xcore.r1) v(xcore.r2) v(xcore.r3) v(xcore.r4) v(xcore.r5) v(xcore.r6) v(xcore.r7) v(xcore.r8) v(xcore.r9) v(xcore.r10) v(xcore.r11) v(xcore.r12) v(xcore.r13) v(xcore.r14) v(xcore.r15) v(xcore.r16) v(xcore.r17)
rusage
.endc
.end
