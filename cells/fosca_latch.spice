* fosca_latch: StrongARM comparator with NAND SR latch and output buffer (fosca-flash, SKY130, 1.8 V)
*
* q = 1 when v(inp) > v(inn) at lclk rising; lclk low resets dm, dp, x, y to vdd and the SR latch holds q.
* Input common mode 1.1-1.3 V from the preamplifier array (about 5 kohm and 100 fF per side).
* Budgets (architecture.md): offset sigma <= 4 mV at the latch input; decision <= 0.5 ns at ss for 3.5 mV;
* 33 latches <= 1.7 mW at 250 MS/s (<= 51 uW each); small lclk load (33 latches share one net).
* Bench: benches/latch.sp (offset, hysteresis, decision, flips, power, lclk charge).
*
* Nodes: tail (pair sources), x/y (pair drains), dm/dp (regeneration outputs; dm falls when inp wins),
* sn/rn (SR latch; sn = 1 after inp won), ns/nr (NAND stacks), q.
* Junctions: ad/as = W x 0.29 um, pd/ps = 2 (W + 0.29) um (one finger) on the regenerating and reset
* nodes, whose capacitance sets the reset energy and the regeneration time constant.

.subckt fosca_latch inp inn lclk q vdd vss

* Input pair. W.L = 10 x 0.7 = 7 um2 each: the pair's dVt reaches the input 1:1 and is the largest term of
* the 4 mV budget. The kit's draw is about 5.5 mV.um per device: 3.5 um2 gave 4.2 and 6.3 mV sigma on two
* sets of 30 draws (pooled about 5.4 mV); 7 um2 gives 3.65 mV on the second set. W/L = 14 rather than a
* longer L: W = 7, L = 1 decided in 0.54 ns at ss against 0.39 ns (ideal lclk edge), since the winning
* output falls through the pair's channel.
* Cost: its drain junction and triode channel dominate the reset energy (power 72 uW, over the 51 uW budget).
XM1 x inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 y inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Clocked tail. W = 6, L = 0.15: pulls x/y below vdd - Vtn in about 60 ps at ss for the wider pair;
* about 9 fF of gate on lclk (10 fF measured with the reset gates), which 33 latches share.
XMT tail lclk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cross-coupled nMOS. W = 4, L = 0.15 (0.6 um2): minimum L for regeneration speed (gm/C); their dVt
* reaches the input divided by about 4 (10 mV in series with one gate moved the trip point 2.4 mV, with
* the 5 x 0.7 pair), so 0.6 um2 keeps their share near 2 mV rms. W = 4, L = 0.25 was too slow (0.55 ns).
XM3 dm dp x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 dp dm y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cross-coupled pMOS. W = 1.5, L = 0.15: restores the losing output to vdd fast enough for the second NAND
* to fall (decision); their dVt is below the bench's 0.4 mV resolution input-referred (10 mV gave none).
XM5 dm dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM6 dp dm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Reset switches (lclk low). W = 0.5, L = 0.15: restore about 10 fF per node to vdd well within the
* 2 ns reset at ss; larger ones only load the regenerating nodes and lclk.
XMR1 dm lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 dp lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 x lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 y lclk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND SR latch, active-low set (dm) and reset (dp); both high during reset = hold.
* sn = NAND(dm, rn), rn = NAND(dp, sn). dm and dp drive the BOTTOM nMOS of each stack: that device's
* source and drain are both at 0 during reset whatever the stored state, so the load on dm/dp does not
* depend on the previous decision (with dm/dp on the top nMOS the latch showed 11 mV of hysteresis).
* Input pMOS W = 1 (twice the feedback one) raises the NAND threshold so sn/rn move early in the
* regeneration; W = 2 was 13 ps faster but doubled the state-dependent Miller load of its drain
* (hysteresis 2 -> 4 mV at tt with the smaller pair). nMOS W = 0.8 in series: holds the state and pulls rn/sn down in one stage.
XNS1 sn dm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XNS2 sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XNS3 sn rn ns vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1
XNS4 ns dm vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1
XNR1 rn dp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XNR2 rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
XNR3 rn sn nr vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1
XNR4 nr dp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1

* Output buffer q = NOT rn (= sn once settled): one inverter, so a falling decision is two gates after
* dp and a rising one three after dm. W 2 / 1: drives the encoder flip-flop and about 10 fF of routing
* in about 80 ps at ss. No dummy on sn: it would only slow the rising path.
XBP q rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XBN q rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

.ends fosca_latch
