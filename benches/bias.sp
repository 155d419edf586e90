fosca_bias: start-up from a supply ramp, unit currents of vbn and vbp
* The bias has its own supply source (Vdd) so its current is read alone; the consumers' gate load
* (vbp: T/H followers and replicas 210 units + ladder about 60 units; vbn: array tails about 540 units)
* is modelled by gate-only devices on a separate supply (Vddl) of the same value.
.include ../cells/fosca_bias.spice
Vdd vdd 0 pwl(0 0 10n 0 15n {vdd})
Vddl vddl 0 pwl(0 0 10n 0 15n {vdd})
Xb vbn vbp vdd 0 fosca_bias
* Unit test devices of docs/interfaces.md: saturated, drains at 0.9 V from their source.
Vdn dn 0 0.9
XTN dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
Vdp dp 0 pwl(0 0 10n 0 15n {vdd-0.9})
XTP dp vbp vddl vddl sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1
* Gate loads of the consumers (channel to its own rail, so only the gate capacitance counts).
XLP vddl vbp vddl vddl sky130_fd_pr__pfet_01v8 w=80 l=1 nf=1 m=27
XLN 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 m=27
.save v(vdd) v(vbn) v(vbp) i(vdn) i(vdp) i(vdd)
.control
option method=gear
tran 0.5n 3u 0 2n
let iun = -i(vdn)
let iup = i(vdp)
let n = length(time)
let iun_f = iun[n-1]
let iup_f = iup[n-1]
* settle time: last instant at which either unit current is more than 1 % off its final value
let badn = abs(iun/iun_f - 1) gt 0.01
let badp = abs(iup/iup_f - 1) gt 0.01
let tbad = time * ((badn + badp) gt 0)
let settle_ns = vecmax(tbad) * 1e9 - 10
let iu_n_ua = iun_f * 1e6
let iu_p_ua = iup_f * 1e6
let idd_bias_ua = -i(vdd)[n-1] * 1e6
let p_bias_mw = idd_bias_ua * 1e-3 * v(vdd)[n-1]
let vbn_v = v(vbn)[n-1]
let vdd_minus_vbp_v = v(vdd)[n-1] - v(vbp)[n-1]
let settled_in_run = settle_ns lt 2500
print iu_n_ua iu_p_ua idd_bias_ua p_bias_mw settle_ns settled_in_run vbn_v vdd_minus_vbp_v
.endc
.end
