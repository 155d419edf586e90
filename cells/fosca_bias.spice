* fosca_bias: constant-gm beta multiplier on a res_high_po resistor, with start-up, and output diodes.
* vbn: gate voltage of the nfet W=4 L=1 unit that carries I_U = 10 uA at tt, 27 C.
* vbp: gate voltage of the pfet W=8 L=1 unit that carries I_U from vdd.
* Core (nodes nc, pc): MN1a-b (2 units) and MN2a-h (8 units, K = 4) share nc; RS degenerates MN2, so
* the unit current is I_U = 2 (1 - 1/sqrt(K))^2 / (k'n (W/L) RS'^2) (RS' = 2 RS per unit) and
* gm(unit) ~ 1/RS': the preamps' gm x R_L (res_high_po loads) holds over process and temperature.
* Outputs: the consumers hang ~15 pF of gate on each of vbn and vbp (T/H sources 210 pfet units,
* array tails ~540 nfet units), which a 10 uA core charges in microseconds. So each output is its own
* diode of 8 units fed with 8 I_U copied from the core: same gate voltage per unit, 8x the slew.
* Start-up: MS1 pulls pc down while nc is low; MS3 (on nc) turns it off once the loop runs, so the
* zero-current state is not a solution. Current: core 4 I_U + outputs 16 I_U + ~1 uA = 0.2 mA (0.36 mW).
.subckt fosca_bias vbn vbp vdd vss
* Core pMOS mirror: 2 units each side (L = 1 for output resistance).
XMP1a nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, feeds the nc diode
XMP1b nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, feeds the nc diode
XMP2a pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, diode
XMP2b pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core unit, diode
* Core nMOS: MN1 is 2 units, MN2 is 8 units (K = 4); separate instances so their errors average.
XMN1a nc nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit diode
XMN1b nc nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core unit diode
XMN2a pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2b pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2c pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2d pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2e pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2f pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2g pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
XMN2h pc nc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4: one of 8 units
* RS: wide (2.85 um) so its head resistance and mismatch stay small; length sized by a DC sweep for I_U = 10 uA at tt.
XRS ns vss vss sky130_fd_pr__res_high_po w=2.85 l=30 $ ~10.8 kohm; gm of the 2-unit MN1 ~ 1/RS
* Start-up: MS2 weak always-on pull-up (~1 uA); MS3 (one unit on nc) overpowers it once nc rises.
XMS2 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 $ weak pull-up of st, ~1 uA
XMS3 st nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 $ sinks up to I_U: st near 0 in operation
XMS1 pc st vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 $ start-up kick: pulls pc down while st is high
* vbn output: 8 pfet units copy the core current into an 8-unit nfet diode.
XMP30 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP31 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP32 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP33 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP34 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP35 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP36 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMP37 vbn pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of I_U into the vbn diode
XMN30 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN31 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN32 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN33 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN34 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN35 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN36 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
XMN37 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vbn diode unit: W=4 L=1 at I_U
* vbp output: 8 nfet units copy the core current out of an 8-unit pfet diode.
XMN40 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN41 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN42 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN43 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN44 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN45 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN46 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMN47 vbp nc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of I_U out of the vbp diode
XMP40 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP41 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP42 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP43 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP44 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP45 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP46 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
XMP47 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode unit: W=8 L=1 at I_U
.ends fosca_bias
