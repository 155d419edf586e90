fosca_clkgen: phases from clk rising, lclk into 33 latch clock inputs
* clk: 250 MHz, 50 ps edges, first rise at 1 ns; duty set by the parameter duty (0.5, then 0.4 and 0.6).
* Loads: phs on the T/H's two switch gates (nfet W=40 L=0.15), phsb on its two half-size dummies
* (W=20, drain = source); lclk on 33 StrongARM clock inputs, each a tail nfet W=2 L=0.15 plus four
* pMOS reset gates W=1 L=0.15 and 5 fF of wire (about 15 fF each); their channels sit on their own
* rail, so only gate capacitance loads the generator (no DC current of the load is counted).
* eqb_release_ps: the equalisers let go after the sampling instant (phs falls) by this much; eqb_on_after_phs_ps:
* they close after track starts (phs rises) by this much.
.include ../cells/fosca_clkgen.spice
.param duty=0.5
Vdd vdd 0 {vdd}
Vclk clk0 0 pulse(0 {vdd} 1n 50p 50p {duty*4n-50p} 4n)
Vhi clk clk0 0
Xck clk phs phsb lclk eqb vdd 0 fosca_clkgen
XSp vi phs hp 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XSn vi phs hn 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
XDp hp phsb hp 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XDn hn phsb hn 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Vi vi 0 0.5
Chp hp 0 350f
Chn hn 0 350f
XLT 0 lclk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=33
XLR vdd lclk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=132
Clw lclk 0 165f
* eqb on the array's 18 equaliser gates (pfet W=4 L=0.15, drain and source on their own node) and 30 fF of wire
XEQ 0 eqb 0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=18
Cew eqb 0 30f
* Start every operating point from the one-shots' midpoints (a hold or an lclk half set): the .op must
* still land in track (phs = vdd, phsb = 0, lclk = 0), the only DC solution.
.nodeset v(xck.qb)=0.85 v(xck.q)=0.75 v(xck.q2)=0.9 v(xck.q2b)=0.9
.save v(clk) v(phs) v(phsb) v(lclk) v(eqb) i(vdd)
.control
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
 tran 2p 24n 0 5p
 let vh = vecmax(v(clk))/2
* edges of the 4th period counted from the start (one of each per period): no time window to slip
 meas tran tclk when v(clk)=vh rise=4
 meas tran tphsf when v(phs)=vh fall=4
 meas tran tphsbr when v(phsb)=vh rise=4
 meas tran tlclkr when v(lclk)=vh rise=4
 meas tran tphsr when v(phs)=vh rise=4
 meas tran tphsbf when v(phsb)=vh fall=4
 meas tran tlclkf when v(lclk)=vh fall=4
 meas tran tphsf2 when v(phs)=vh fall=5
 meas tran teqbr when v(eqb)=vh rise=4
 meas tran teqbf when v(eqb)=vh fall=4
 meas tran iavg avg i(vdd) from=13.025n to=21.025n
 let d1_ns = (tlclkr - tclk)*1e9
 let d2_ns = (tphsr - tlclkr)*1e9
 let phs_fall_ps = (tphsf - tclk)*1e12
 let hold_ns = (tphsr - tphsf)*1e9
 let track_ns = (tphsf2 - tphsr)*1e9
 let lclk_high_ns = (tlclkf - tlclkr)*1e9
 let skew_fall_ps = (tphsbr - tphsf)*1e12
 let skew_rise_ps = (tphsbf - tphsr)*1e12
 let phs_phsb_skew_ps = (abs(skew_fall_ps) + abs(skew_rise_ps) + abs(abs(skew_fall_ps) - abs(skew_rise_ps)))/2
 let eqb_release_ps = (teqbr - tphsf)*1e12
 let eqb_on_after_phs_ps = (teqbf - tphsr)*1e12
 let period_margin_ns = 4 - (d1_ns + d2_ns + 0.7 + 0.2)
 let power_mw = -iavg * vecmax(v(clk)) * 1e3
 echo duty = $dt
 print d1_ns d2_ns phs_fall_ps hold_ns track_ns lclk_high_ns skew_fall_ps skew_rise_ps phs_phsb_skew_ps eqb_release_ps eqb_on_after_phs_ps period_margin_ns power_mw
end
.endc
.end
