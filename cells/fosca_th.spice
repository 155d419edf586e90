* fosca_th: open-loop track-and-hold, two halves (p: vip -> hp, n: vin -> hn).
* Each half: nfet_01v8 switch (phs high = track) into the hold node h, a half-size dummy on the hold
* side (phsb; its channel charge cancels half the switch's), C_H (cap_mim_m3_1 to vss), and a
* pfet_01v8_lvt source follower (L = 0.35) from a 100-unit pfet_01v8 source on vbp (1 mA at tt).
* The follower's n-well is driven by a replica follower (5 units, 1/20 of the width, same gate, well on
* its own source), so the main device sees almost no body effect and its well capacitance is not on hp/hn.
* Output hp/hn = held input + |Vgs| (1.02 V at mid-scale at tt, 1.17 V at ss); supply 2 x 105 I_U (2.1 mA at tt).
* Full-scale step: the follower output slews at ~1 mA / (array + source junctions) and its Cgs pushes the hold
* node ~8 mV past the input while it does, so acquisition to 2.5 mV takes longer than 1 ns (benches/th_acq.sp).
.subckt fosca_th vip vin phs phsb vbp hp hn vdd vss
* ---- half p: vip -> hp
XSWp vip phs holdp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ switch: Ron ~50-200 ohm over 0.3-0.7 V at ss (W=10 measured 97-405 ohm); (50 ohm + Ron) x ~0.4 pF ~ 0.1 ns
XDMp holdp phsb holdp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ half-size dummy: takes back the hold side's half of the switch charge and its overlap feedthrough
XCHp holdp vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ C_H ~ 0.33 pF >= 0.3 pF: kT/C 0.11 mV rms a side, 0.16 mV differential
XFp0 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 1 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFp1 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 2 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFp2 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 3 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFp3 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 4 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XCSp0 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 1 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp1 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 2 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp2 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 3 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp3 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 4 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp4 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 5 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp5 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 6 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp6 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 7 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp7 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 8 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp8 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 9 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSp9 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 10 of 10: 10 units each, 100 I_U = 1 mA at tt
XRFp vss holdp wellp wellp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica follower: 1/20 width at 1/20 current, same density, so v(wellp) ~ v(hp)
XRCp wellp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ replica source: 5 units = 5 % of the main current
* ---- half n: vin -> hn
XSWn vin phs holdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ switch: Ron ~50-200 ohm over 0.3-0.7 V at ss (W=10 measured 97-405 ohm); (50 ohm + Ron) x ~0.4 pF ~ 0.1 ns
XDMn holdn phsb holdn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ half-size dummy: takes back the hold side's half of the switch charge and its overlap feedthrough
XCHn holdn vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ C_H ~ 0.33 pF >= 0.3 pF: kT/C 0.11 mV rms a side, 0.16 mV differential
XFn0 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 1 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFn1 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 2 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFn2 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 3 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XFn3 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.50 as=14.50 pd=100.58 ps=100.58 $ follower finger 4 of 4: W = 200 um: Vsg 0.52 V at tt, 0.66 V at ss, so the source keeps 0.35 V at the top of the range at ss
XCSn0 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 1 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn1 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 2 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn2 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 3 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn3 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 4 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn4 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 5 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn5 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 6 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn6 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 7 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn7 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 8 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn8 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 9 of 10: 10 units each, 100 I_U = 1 mA at tt
XCSn9 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=23.20 as=23.20 pd=160.58 ps=160.58 $ source finger 10 of 10: 10 units each, 100 I_U = 1 mA at tt
XRFn vss holdn welln welln sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ replica follower: 1/20 width at 1/20 current, same density, so v(welln) ~ v(hn)
XRCn welln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ replica source: 5 units = 5 % of the main current
.ends fosca_th
