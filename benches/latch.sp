fosca_latch bench: offset, decision time at 3.5 mV, no flip under a full-scale step at track start, power
* One fosca_latch clocked by the real fosca_clkgen (250 MHz clk, 50 ps edges, first rise at 1 ns).
* Inputs from two sources of 5 kohm with 100 fF at the latch pins (stand-in for the array outputs), common
* mode 1.2 V. The latch has its own supply (vddl) so its power is read apart from the clock generator's.
* A run is one mismatch sample; `--samples 30` gives the offset spread (row statistic = "sigma").
*
* Input levels change at phs rise (track start), as the array's outputs do.
* Run 1 (phase 1): offset. A differential staircase, one level a clock period, rising from -20 mV to +19.6 mV in 0.4 mV steps, then falling back.
*   q is read just before each clk rise (where the encoder samples it), with `find ... at=` (cannot fail).
*   The trip point of each direction is the level where the count of decisions changes; offset_mv is their
*   mean, hyst_mv their difference (memory of the previous decision).
* Run 2 (phase 2), inputs centred on this sample's own trip point (alterparam vtrip, reset; the draw is kept):
*   periods 0-1 -3.5 mV; 2 +3.5 mV (q rises: decision measured); 3 -3.5 mV (q falls: decision measured);
*   4 +3.5 mV, then at phs rise (track start) a full-scale opposite step to -0.4 V; q read before the next
*   clk must still be 1; 5 at -0.4 V; 6 +3.5 mV; 7 -3.5 mV, then +0.4 V at phs rise; q must still be 0.
*   flips counts the changed decisions (0 or 1 for each polarity); wrong counts wrong decisions at +-3.5 mV
*   in periods 2, 3 and 5. latch_uw: mean latch supply power over periods 2-7 (every decision toggles q:
*   the worst case). cin_lclk_ff: charge into the latch's lclk pin on one rising edge over vdd.
*   decision_ns: lclk rise (vdd/2) to q crossing vdd/2, the slower of the two directions.
*   kick_diff_mv / kick_cm_mv: largest differential / common-mode disturbance at the latch pins during a
*   decision (5 kohm, 100 fF sources); kick_resid_uv: the differential one left at the next lclk rise.

.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_latch.spice

.param vcm=1.2 vtrip=0 vstart=-20m vstep=0.4m phase=1 vod=3.5m vfs=0.4 T=4n t0=1n

Vddl vddl 0 {vdd}
Vddc vddc 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {0.5*T-50p} {T})
Xck clk phs phsb lclkd eqbd vddc 0 fosca_clkgen
* loads of the clock generator: the T/H switch gates (2 x W=20) and dummies (2 x W=10), about 70 and 35 fF;
* lclk: 32 other latches at the measured 10 fF each (cin_lclk_ff) plus 5 fF of wire per latch (33 x 5 fF)
Cphs phs 0 70f
Cphsb phsb 0 35f
Clw lclkd 0 485f
Vls lclkd lclk 0

* Input levels change at track start, as the array's outputs do: slot = the period whose decision the
* present level is meant for; it advances at phs rise (or at the next clk rise, whichever comes first).
Bslot slot 0 V = floor((time - {t0} - 1n)/{T})
+ + ( (time - {t0} - 1n - {T}*floor((time - {t0} - 1n)/{T}) > {T} - 1n) || (v(phs) > 0.5*v(vddc)) ? 1 : 0 )
* phase 1: rising staircase for periods 1..101 (level n decided in period n+1), falling from period 103
*   (level m decided in period 103+m); phase 2: the decision and flip sequence above.
Bvd vd 0 V = {phase} < 1.5 ?
+ ( v(slot) < 101.5 ? {vstart} + {vstep}*(v(slot) - 1) : -{vstart} - {vstep}*(v(slot) - 103) ) :
+ ( v(slot) < 1.5 ? {vtrip}-{vod} : v(slot) < 2.5 ? {vtrip}+{vod} : v(slot) < 3.5 ? {vtrip}-{vod} :
+   v(slot) < 4.5 ? {vtrip}+{vod} : v(slot) < 5.5 ? -{vfs} : v(slot) < 6.5 ? {vtrip}+{vod} :
+   v(slot) < 7.5 ? {vtrip}-{vod} : {vfs} )
Bsp sp 0 V = {vcm} + 0.5*v(vd)
Bsn sn 0 V = {vcm} - 0.5*v(vd)
Rsp sp inp 5k
Rsn sn inn 5k
Cip inp 0 100f
Cin inn 0 100f

Xdut inp inn lclk q vddl 0 fosca_latch
* q: encoder flip-flop input and routing
Cq q 0 10f
Bqh qh 0 V = v(q) - 0.5*v(vddl)
Blh lh 0 V = v(lclk) - 0.5*v(vddl)
* kickback: latch-input differential minus the source's, and common-mode excursion
Bdi di 0 V = v(inp) - v(inn) - v(vd)
Bcm cm 0 V = 0.5*(v(inp) + v(inn)) - {vcm}

.save v(vddl) v(qh) v(lh) v(phs) v(di) v(cm) i(Vddl) i(Vls)
.control
set num_threads=1
* ---- run 1: offset from the rising and falling staircases (100 levels each)
let nlev = 100
tran 40p 820n
let n1 = 0
let k = 0
while k < nlev
  let tk = 1n + (k+2)*4n - 0.05n
  meas tran qk find v(qh) at=$&tk
  if qk gt 0
    let n1 = n1 + 1
  end
  let k = k + 1
end
let n0 = 0
let k = 0
while k < nlev
  let tk = 1n + (k+104)*4n - 0.05n
  meas tran qk find v(qh) at=$&tk
  if qk lt 0
    let n0 = n0 + 1
  end
  let k = k + 1
end
let vst = -20m
let stp = 0.4m
let tripup = vst + (nlev - n1)*stp - stp/2
let tripdn = -vst - (nlev - n0)*stp + stp/2
let trip = (tripup + tripdn)/2
let offset_mv = 1000*trip
let hyst_mv = 1000*(tripup - tripdn)
print offset_mv hyst_mv
* ---- run 2: decision, flips, power, centred on this sample's trip point
let vtr = trip
alterparam vtrip = $&vtr
alterparam phase = 2
reset
tran 5p 37n
meas tran tlr2 when v(lh)=0 rise=1 td=9.5n
meas tran tqr when v(qh)=0 rise=1 td=9.5n
meas tran tlr3 when v(lh)=0 rise=1 td=13.5n
meas tran tqf when v(qh)=0 fall=1 td=13.5n
let dr = tqr - tlr2
let df = tqf - tlr3
let decision_ns = 1e9*dr
if df gt dr
  let decision_ns = 1e9*df
end
print decision_ns
meas tran q2 find v(qh) at=12.95n
meas tran q3 find v(qh) at=16.95n
meas tran q4 find v(qh) at=20.95n
meas tran q5 find v(qh) at=24.95n
meas tran q7 find v(qh) at=32.95n
let flips = (q4 lt 0) + (q7 gt 0)
let wrong = (q2 lt 0) + (q3 gt 0) + (q5 gt 0)
print flips wrong
meas tran iavg avg i(Vddl) from=9n to=33n
let vv = v(vddl)
let latch_uw = -1e6*iavg*vv[0]
print latch_uw
let ta = tlr2 - 0.3n
let tb = tlr2 + 0.3n
meas tran qlc integ i(Vls) from=$&ta to=$&tb
let cin_lclk_ff = 1e15*qlc/vv[0]
print cin_lclk_ff
* kickback in the decision of period 2 (1.5 ns from lclk rise), and what is left at the next lclk rise
let tc = tlr2 + 1.5n
meas tran kdmax max v(di) from=$&tlr2 to=$&tc
meas tran kdmin min v(di) from=$&tlr2 to=$&tc
meas tran kcmax max v(cm) from=$&tlr2 to=$&tc
meas tran kcmin min v(cm) from=$&tlr2 to=$&tc
meas tran kres find v(di) at=$&tlr3
let kick_diff_mv = 1000*abs(kdmax)
if abs(kdmin) gt abs(kdmax)
  let kick_diff_mv = 1000*abs(kdmin)
end
let kick_cm_mv = 1000*abs(kcmax)
if abs(kcmin) gt abs(kcmax)
  let kick_cm_mv = 1000*abs(kcmin)
end
let kick_resid_uv = 1e6*kres
print kick_diff_mv kick_cm_mv kick_resid_uv
.endc
.end
