* fosca_preamp: double differential pair with resistor loads, one per threshold of the array.
*   v(op) - v(on) = A [(ip - rp) - (in - rn)],  A = gm (R_L || r_ds/2)  (gm of one pair device)
* Pair A compares the held input ip with its own tap rp, pair B the held input in with its own tap rn,
* so each pair sits balanced at the preamp's threshold and its common mode follows its tap
* (r0 0.84 V at ff, 0.92 V at tt, 1.05 V at ss; r17 1.24 to 1.43 V, with the present ladder).
* Drains crossed: ip and rn devices on `on`, rp and in devices on `op`.
*
* Sizing (tt, 27 C, I_U = 10 uA):
*  - tails: 14 units of the vbn reference (W = 4, L = 1) in one instance each, 140 uA a pair,
*    0.29 mA a preamp with channel-length modulation (budget 0.3 mA). Tail mismatch moves both outputs
*    alike at balance, so it makes no offset; L = 1 as the reference, so Vdsat is the reference's.
*  - loads: R_L = 4.2 kohm, 0.6 V drop at the measured 146 uA: output common mode vdd - 0.6 V = 1.2 V at tt
*    (latch inputs want 1.1-1.3 V). Three units of the array's one resistor (res_high_po w = 2.85, l = 11,
*    1.4 kohm) in series, so loads, averaging, interpolation and termination are one matched array of
*    one unit in one orientation; the wide body keeps load mismatch (2.06 %/sqrt(W L)) near 0.2 % a load.
*  - equaliser (design review C2): a pfet_01v8 across op/on, on while eqb is low (the T/H's track), off
*    from just after the sampling instant. A full-scale step swings the outputs +-0.6 V and the ring's
*    common-mode time constant made them miss 0.1 LSB at lclk; starting each hold from balance, every
*    output only grows toward its own value. pMOS, since the outputs sit at 1.1-1.3 V: an nMOS with its
*    gate at vdd would have 0.5-0.7 V of gate drive less its body-raised threshold. W = 4, L = 0.15:
*    about 0.9 kohm at tt against the 2 x 4.2 kohm loads, so the output differential in track falls to
*    about a tenth; its gate (~8 fF) is one of 18 on eqb.
*  - pair devices: W L = 8 um2 (offset budget), W = 32 um, L = 0.25 um, as two 16 um fingers that share
*    their drain (ad = 0.29 W/2 a finger). L = 0.25 for r_ds: Early voltage about 3 V against 1.6 V at
*    L = 0.18 and 0.9 V at L = 0.15 (gm/Id near 20 for all three at 70 uA). Array gain from the converter
*    input, least over k: 3.85 at ss, 4.03 at tt (W 45 / L 0.18 gave 3.44 at ss; W 53 / L 0.15 gave a
*    preamp gain of only 3.5). The fold and the modest W keep drain and Miller capacitance down: the
*    output node settles with the preamp's own R_out C when all outputs move together (a full-scale
*    step), which unfolded W 60 devices made 2.1 ns. The price is Vgs 0.73 V at 70 uA (tt, source at
*    0.25 V), about 20 mV above L = 0.18: see the tail headroom in the array bench.
* Junction areas as drawn (layout/fosca_array.tcl: each pair one four-finger diffusion A B B A, common centroid):
* the A fingers' drains are the outer diffusions (0.29 W), the B fingers share the centre drain (0.29 W/2), sources
* shared (0.29 W/2): 13.9 um2 of drain on each output. The tails keep the first cut's junction values (drawn: 8.1 um2
* on the pair's source node against 16.2 here, the conservative side).
.subckt fosca_preamp ip rp in rn op on vbn eqb vdd vss
* pair A on (ip, rp): two fingers a device, separate instances
XMA1a on ip sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29 $ finger 1 of 2: W L = 8 um2 a device; an outer finger of the drawn A B B A diffusion (drain not shared)
XMA1b on ip sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29 $ finger 2, the other end of the diffusion
XMA2a op rp sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ matched to XMA1; a centre finger (drain shared with XMA2b)
XMA2b op rp sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ matched to XMA1
XTA  sa vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 14 units of vbn: 140 uA
* pair B on (in, rn)
XMB1a op in sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29 $ as pair A (outer finger)
XMB1b op in sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29 $ as pair A (outer finger)
XMB2a on rn sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ matched to XMB1 (centre finger)
XMB2b on rn sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.29 ps=16.29 $ matched to XMB1 (centre finger)
XTB  sb vbn vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 14 units of vbn: 140 uA
* loads
XRP1 vdd lp1 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 1 of 3: R_L = 4.2 kohm, 0.6 V drop at 146 uA
XRP2 lp1 lp2 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 2 of 3
XRP3 lp2 op vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 3 of 3
XRN1 vdd ln1 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 1 of 3, matched to XRP1-3
XRN2 ln1 ln2 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 2 of 3
XRN3 ln2 on vss sky130_fd_pr__res_high_po w=2.85 l=11 $ load unit 3 of 3
* equaliser: on in track (eqb low), off in hold
XEQ op eqb on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~0.9 kohm at Vsg 1.2 V: outputs start each hold from balance
.ends fosca_preamp
