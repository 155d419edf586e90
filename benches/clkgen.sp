fosca_clkgen: the clock schedule in every period, lclk into 33 latch clock inputs (one of them a real fosca_latch)
* clk: 250 MHz, 50 ps edges, first rise at 1 ns, 14 periods; duty set by the parameter duty (0.5, then 0.4 and 0.6).
* Loads: phs on the T/H's two switch gates (nfet W=40 L=0.15), phsb on its two half-size dummies
* (W=20, drain = source); lclk on 32 StrongARM clock inputs, each a tail nfet W=2 L=0.15 plus four
* pMOS reset gates W=1 L=0.15 and 5 fF of wire (about 15 fF each), whose channels sit on their own
* rail (no DC current of the load is counted), and on one real fosca_latch with 5 fF of wire, on its own supply.
* The latch's inputs: +-3.5 mV (1 mV at the converter's input), the sign alternating every period so that q toggles
* in every period, from 5 kohm and 100 fF a side at 1.2 V common mode as in the latch bench; the level for the
* next period's decision arrives at track start (phs rise), as the array's outputs do.
* The deck prints the DC operating points and each duty's mean supply power; it writes each duty's waveforms to
* clkgen_dD.txt (D = 0.5, 0.4, 0.6), from which benches/clkgen_post.py reads every period's edges and prints the
* schedule's figures, each the worst period of the three duties.
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_latch.spice
.param duty=0.5 T=4n t0=1n vod=3.5m vcm=1.2
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vclk clk0 0 pulse(0 {vdd} {t0} 50p 50p {duty*T-50p} {T})
Vhi clk clk0 0
Xck clk phs phsb lclk eqb vdd 0 fosca_clkgen
XSp vi phs hp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSn vi phs hn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XDp hp phsb hp 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XDn hn phsb hn 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Vi vi 0 0.5
Chp hp 0 350f
Chn hn 0 350f
XLT 0 lclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=32
XLR vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=128
Clw lclk 0 165f
* eqb on the array's 18 equaliser gates (pfet W=4 L=0.15, drain and source on their own node) and 30 fF of wire
XEQ 0 eqb 0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=18
Cew eqb 0 30f
* The 33rd latch. slot = the period whose decision the present level is for: it advances at track start (phs
* high after the first nanosecond of a period), or 1 ns before the next clk rise.
Bslot slot 0 V = floor((time - {t0} - 1n)/{T})
+ + ( (time - {t0} - 1n - {T}*floor((time - {t0} - 1n)/{T}) > {T} - 1n) || (v(phs) > 0.5*{vdd}) ? 1 : 0 )
Bsp sp 0 V = {vcm} + 0.5*{vod}*cos(pi*v(slot))
Bsn sn 0 V = {vcm} - 0.5*{vod}*cos(pi*v(slot))
Rsp sp inp 5k
Rsn sn inn 5k
Cip inp 0 100f
Cin inn 0 100f
Xl inp inn lclk q vddl 0 fosca_latch
Cq q 0 10f
* Start every operating point from the hold one-shot's midpoint (a hold half set, q2 and q2b half way): the .op
* must still land in track (phs = vdd, phsb = 0, lclk = 0), the only DC solution.
.nodeset v(xck.qb)=0.85 v(xck.q)=0.75 v(xck.q2)=0.9 v(xck.q2b)=0.9
.save v(clk) v(phs) v(phsb) v(lclk) v(eqb) v(xck.l1) v(xck.q2) v(xck.rr) v(q) i(vdd)
.control
set wr_singlescale
set wr_vecnames
* DC: clk held low, then high: one operating point, in track
op
let dc_clk0_phs_v = v(phs)
let dc_clk0_phsb_v = v(phsb)
let dc_clk0_lclk_v = v(lclk)
print dc_clk0_phs_v dc_clk0_phsb_v dc_clk0_lclk_v
alter vhi dc=1.8
op
let dc_clk1_phs_v = v(phs)
let dc_clk1_phsb_v = v(phsb)
let dc_clk1_lclk_v = v(lclk)
print dc_clk1_phs_v dc_clk1_phsb_v dc_clk1_lclk_v
alter vhi dc=0
foreach dt 0.5 0.4 0.6
 alterparam duty=$dt
 reset
 tran 2p 57n 0 5p
* the clock generator's mean supply power over the whole periods 3 to 13 (clk rises at 9 ns and 53 ns)
 meas tran iavg avg i(vdd) from=9n to=53n
 let power_mw = -iavg * vecmax(v(clk)) * 1e3
 echo duty = $dt
 print power_mw
 wrdata clkgen_d{$dt}.txt v(clk) v(phs) v(phsb) v(lclk) v(eqb) v(xck.l1) v(xck.q2) v(xck.rr) v(q)
end
.endc
.end
