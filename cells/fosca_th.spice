* fosca_th: open-loop track-and-hold, two halves (p: vip -> hp, n: vin -> hn).
* Each half: nfet_01v8 switch (phs high = track) into the hold node, a half-size dummy on the hold side
* (phsb; its channel charge cancels half the switch's), C_H (cap_mim_m3_1 to vss, w = l = 21.2), and a pfet_01v8_lvt
* source follower (L = 0.35) from a 100-unit pfet_01v8 source on vbp (1 mA at tt, 0.61 mA at ss).
* The follower's n-well is driven by a replica follower (5 units at the main device's density, same gate,
* well on its own source), so the main device sees almost no body effect and its well is not on hp/hn.
* Output hp/hn = held input + |Vsg|; supply 2 x 105 I_U (2.1 mA at tt).
* Acquisition (benches/th_acq.sp): on a full-scale step the rising output is slew-limited (the source's
*   current into ~2 pF, of which ~1.4 pF is the array: its steered pairs' gates and common-source nodes);
*   while the follower is cut off and turns back on, its gate charge flows out through the switch and the
*   50 ohm source and pushes the hold node past the input. Error = (50 ohm + Ron) x dQg/dt, so the follower
*   is as small as the headroom allows (W = 100: half the gate charge of W = 200), the switch is wide
*   (Ron halved), and the source fingers share drains (less junction on hp/hn). The error left (5.3 mV at
*   0.7 ns, tt) is set by the array's load and the 1 mA: see docs/failures.md.
.subckt fosca_th vip vin phs phsb vbp hp hn vdd vss
* ---- half p: vip -> hp
XSWp vip phs holdp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ switch: W = 40 halves Ron (W = 20: 41 ohm at 0.3 V, tt), so the follower's gate charge costs less error; its charge injection is cancelled differentially and by the dummy
XDMp holdp phsb holdp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ half-size dummy: takes back the hold side's half of the switch charge and its overlap feedthrough
XCHp holdp vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ C_H ~ 0.92 pF (w = l = 21.2, twice the first cut): the switch charge's slope on the held gain and its common-mode pedestal fall by ~1/3 and 1/2 (th_span), the follower's Cgs moves the floating hold node half as much (C5); kT/C 0.067 mV rms a side
XFp0 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 1 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFp1 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 2 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFp2 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 3 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFp3 vss holdp hp wellp sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 4 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XCSp0 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp1 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp2 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 3 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp3 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 4 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp4 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 5 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp5 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 6 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp6 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 7 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp7 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 8 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp8 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 9 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XCSp9 hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 10 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hp
XRFp vss holdp wellp wellp sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica follower: 1/20 of the width at 1/20 of the current (10 uA/um, the main density), so v(wellp) ~ v(hp)
XRCp wellp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ replica source: 5 units = 5 % of the main current
* ---- half n: vin -> hn
XSWn vin phs holdn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ switch: W = 40 halves Ron (W = 20: 41 ohm at 0.3 V, tt), so the follower's gate charge costs less error; its charge injection is cancelled differentially and by the dummy
XDMn holdn phsb holdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ half-size dummy: takes back the hold side's half of the switch charge and its overlap feedthrough
XCHn holdn vss sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2 $ C_H ~ 0.92 pF (w = l = 21.2, twice the first cut): the switch charge's slope on the held gain and its common-mode pedestal fall by ~1/3 and 1/2 (th_span), the follower's Cgs moves the floating hold node half as much (C5); kT/C 0.067 mV rms a side
XFn0 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 1 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFn1 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 2 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFn2 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 3 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XFn3 vss holdn hn welln sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 nf=1 ad=3.63 as=7.25 pd=25.29 ps=50.58 $ follower finger 4 of 4, W = 100 (10 uA/um at 1 mA): half the gate charge of W = 200 for the top-of-range headroom it costs; drains shared in pairs
XCSn0 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 1 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn1 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 2 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn2 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 3 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn3 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 4 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn4 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 5 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn5 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 6 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn6 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 7 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn7 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 8 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn8 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 9 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XCSn9 hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 ad=11.60 as=23.20 pd=80.29 ps=160.58 $ source finger 10 of 10: 10 units (W = 80, L = 1 as the vbp unit), 100 I_U = 1 mA at tt; drawn in pairs sharing the drain, so half the drain junction on hn
XRFn vss holdn welln welln sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica follower: 1/20 of the width at 1/20 of the current (10 uA/um, the main density), so v(welln) ~ v(hn)
XRCn welln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ replica source: 5 units = 5 % of the main current
.ends fosca_th
