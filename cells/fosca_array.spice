* fosca_array: 18 double-pair preamplifiers, 2x resistive interpolation, offset averaging and the
* triple-cross termination of fosca-flash. Drawn cell; its schematic is this file with fosca_preamp.spice.
*
* Preamp p = 0..17: ip = hp, rp = r_p, in = hn, rn = r_(17-p): threshold (2p - 17) x 25 mV input-referred
* (k = 2p - 1). p = 0 and 17 (k = -1, 33) are the interface amplifiers. Their outputs are ap<p>, an<p>.
* Each polarity's outputs are joined by averaging resistors R_A, each two R_A/2 halves; a midpoint is an
* interpolated output. Latch k: odd k on ap/an of p = (k+1)/2; even k on the midpoint between p = k/2 and
* k/2+1 (op0/on0 between p = 0 and 1, op32/on32 between p = 16 and 17: the dummy latches' places).
*
* Triple-cross termination: the strings close into one ring ap0..ap17 - R_A - an0..an17 - R_A - ap0
* (crossings 1 and 2: ap17 to an0 and an17 to ap0; beyond the top every output is the inverse of the
* bottom's), and crossing 3 is R_T across each interface amplifier's outputs (ap0-an0, ap17-an17),
* which pulls its saturated swing down to what its missing neighbours would give. The midpoints of the
* two closing R_A carry one dummy latch input device each.
*
* Parameters: ring = 1 (the product). ring = 0 opens the ring for the array bench: the closing R_A halves
*   and R_T become res_high_po 1e5 um long (about 11 Mohm, against a 3 kohm network: open at DC).
*   Same instances, same order either way, so a mismatch seed draws the same devices.
*   Valid at DC only with ring = 0 (the long resistors carry tens of pF of parasitic capacitance).
*
* Resistors: every load, averaging, interpolation and termination resistor is res_high_po w = 2.85 um,
*   one orientation (r0 end toward the lower k), so they can be drawn as one matched array.
*   R = 115 ohm (head) + 325 ohm/sq x (l + 0.25)/2.85 at tt.
*   R_A/2 = l 11 um = 1.4 kohm: R_A = 2.8 kohm against R_L || r_ds/2 (about 3.3 kohm) gives an infinite,
*   all-linear string F = sqrt(1 + 4 R_out/R_A) = 2.4; saturated neighbours bring the measured F to
*   2.2-2.3 (budget 2.2). More averaging would cost gain (A F^2 <= about 20).
*   R_T: l = lt = 640 um, 73 kohm; closing R_A halves: l = lc = 42 um, 4.9 kohm each (9.9 kohm a closing
*   resistor). Set by DC sweeps of the array bench's circuit over lt = 320..1280 and lc = 33..55 at tt and
*   ff: the end thresholds move about +0.07 LSB from tt to ss and -0.09 LSB from tt to ff for any pair, so
*   the pair was centred between the corners (no setting holds 0.05 LSB at all three). Near the optimum
*   R_T is large against R_A: the closing resistors do most of the work; a smaller R_T spreads k = 1 from
*   k = 2 (lt = 320 puts them 0.07 LSB apart at tt).
*
* The preamplifier cell, one file of its own:
.include fosca_preamp.spice

.subckt fosca_array hp hn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 vbn op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 op5 on5 op6 on6 op7 on7 op8 on8 op9 on9 op10 on10 op11 on11 op12 on12 op13 on13 op14 on14 op15 on15 op16 on16 op17 on17 op18 on18 op19 on19 op20 on20 op21 on21 op22 on22 op23 on23 op24 on24 op25 on25 op26 on26 op27 on27 op28 on28 op29 on29 op30 on30 op31 on31 op32 on32 vdd vss ring=1 lt=640 lc=42
* preamplifiers: p = 0 and 17 are the interface amplifiers (same cell: the ends see the same load)
xp0 hp r0 hn r17 ap0 an0 vbn vdd vss fosca_preamp $ interface amplifier, k = -1
xp1 hp r1 hn r16 op1 on1 vbn vdd vss fosca_preamp $ k = 1
xp2 hp r2 hn r15 op3 on3 vbn vdd vss fosca_preamp $ k = 3
xp3 hp r3 hn r14 op5 on5 vbn vdd vss fosca_preamp $ k = 5
xp4 hp r4 hn r13 op7 on7 vbn vdd vss fosca_preamp $ k = 7
xp5 hp r5 hn r12 op9 on9 vbn vdd vss fosca_preamp $ k = 9
xp6 hp r6 hn r11 op11 on11 vbn vdd vss fosca_preamp $ k = 11
xp7 hp r7 hn r10 op13 on13 vbn vdd vss fosca_preamp $ k = 13
xp8 hp8 r8 hn r9 op15 on15 vbn vdd vss fosca_preamp $ k = 15
xp9 hp r9 hn r8 op17 on17 vbn vdd vss fosca_preamp $ k = 17
xp10 hp r10 hn r7 op19 on19 vbn vdd vss fosca_preamp $ k = 19
xp11 hp r11 hn r6 op21 on21 vbn vdd vss fosca_preamp $ k = 21
xp12 hp r12 hn r5 op23 on23 vbn vdd vss fosca_preamp $ k = 23
xp13 hp r13 hn r4 op25 on25 vbn vdd vss fosca_preamp $ k = 25
xp14 hp r14 hn r3 op27 on27 vbn vdd vss fosca_preamp $ k = 27
xp15 hp r15 hn r2 op29 on29 vbn vdd vss fosca_preamp $ k = 29
xp16 hp r16 hn r1 op31 on31 vbn vdd vss fosca_preamp $ k = 31
xp17 hp r17 hn r0 ap17 an17 vbn vdd vss fosca_preamp $ interface amplifier, k = 33
* named 0 V source in preamp 8's ip (k = 15): the array bench adds 1 mV here to measure the averaging
* factor F; no kit device, so the mismatch draw order is unchanged
vos8 hp hp8 dc 0
* averaging string, positive outputs: R_A/2 + R_A/2 between neighbours, midpoint = even k
xrap0a ap0 op0 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap0b op0 op1 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap1a op1 op2 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap1b op2 op3 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap2a op3 op4 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap2b op4 op5 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap3a op5 op6 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap3b op6 op7 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap4a op7 op8 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap4b op8 op9 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap5a op9 op10 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap5b op10 op11 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap6a op11 op12 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap6b op12 op13 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap7a op13 op14 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap7b op14 op15 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap8a op15 op16 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap8b op16 op17 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap9a op17 op18 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap9b op18 op19 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap10a op19 op20 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap10b op20 op21 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap11a op21 op22 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap11b op22 op23 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap12a op23 op24 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap12b op24 op25 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap13a op25 op26 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap13b op26 op27 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap14a op27 op28 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap14b op28 op29 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap15a op29 op30 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap15b op30 op31 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xrap16a op31 op32 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xrap16b op32 ap17 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
* averaging string, negative outputs
xran0a an0 on0 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran0b on0 on1 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran1a on1 on2 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran1b on2 on3 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran2a on3 on4 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran2b on4 on5 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran3a on5 on6 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran3b on6 on7 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran4a on7 on8 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran4b on8 on9 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran5a on9 on10 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran5b on10 on11 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran6a on11 on12 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran6b on12 on13 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran7a on13 on14 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran7b on14 on15 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran8a on15 on16 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran8b on16 on17 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran9a on17 on18 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran9b on18 on19 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran10a on19 on20 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran10b on20 on21 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran11a on21 on22 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran11b on22 on23 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran12a on23 on24 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran12b on24 on25 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran13a on25 on26 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran13b on26 on27 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran14a on27 on28 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran14b on28 on29 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran15a on29 on30 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran15b on30 on31 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
xran16a on31 on32 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, 1.4 kohm: F = 2.4
xran16b on32 an17 vss sky130_fd_pr__res_high_po w=2.85 l=11 $ R_A/2, matched to the half before
* crossings 1 and 2: the closing R_A, ap17 - cpn - an0 and an17 - cnp - ap0, in two halves each
xrc1a ap17 cpn vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lc : 1e5} $ closing R_A/2 (lc from the termination sweep)
xrc1b cpn an0 vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lc : 1e5} $ closing R_A/2
xrc2a an17 cnp vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lc : 1e5} $ closing R_A/2
xrc2b cnp ap0 vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lc : 1e5} $ closing R_A/2
* crossing 3: R_T across each interface amplifier's outputs
xrt0 ap0 an0 vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lt : 1e5} $ R_T (lt from the termination sweep)
xrt17 ap17 an17 vss sky130_fd_pr__res_high_po w=2.85 l={ring > 0.5 ? lt : 1e5} $ R_T, matched to xrt0
* dummy latch input load on the closing resistors' midpoints: one latch input device each (W 4, L 0.5)
xdl1 vss cpn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy latch-input gate, W 4 L 0.5: sized for an early latch; the final latch pair is W 10 L 0.7 (load mismatch, open)
xdl2 vss cnp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy latch-input gate, W 4 L 0.5: sized for an early latch; the final latch pair is W 10 L 0.7 (load mismatch, open)
.ends fosca_array
