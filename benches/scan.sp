fosca-flash scan bench: the shifted-out thermometer word against the latch outputs at a DC input
* The whole converter as transistors (fosca_core) with the encoder cosimulated (rtl/fosca_encoder.sv through
* benches/fosca_encoder_cosim.sv, built by `make cosim`; d_cosim, Icarus). At the DC input vid the converter
* runs; scan_en rises between two clock edges, so the next edge (the capture edge, E9) loads the word
* registered there and freezes it; scan_out then shows t1 after E9 and t(i+1) after i more edges.
* bits_differ counts the shifted bits that differ from the latch outputs t1..t31 at the capture edge (read
* 50 ps before it, where the SR latches hold the previous decision); code_error is the number of ones of the
* shifted word minus the input's code, code = number of thresholds (k - 16) x 25 mV below vid.
* Prints: bits_differ, code_error, ones, code_in, word_lo, word_hi (the shifted word, bits 1-16 and 17-31 as
* binary numbers, bit 1 first), latch_lo, latch_hi (the latch outputs, likewise), and bit1 .. bit31; periods, the
* clocked periods of fosca_core it simulates (from the clock's start t0 to the end of its clock tcore, over per: 9.75), and
* ngspice's own rusage at the end (its "Total elapsed time" is the run's wall time; docs/cost.md).
* Clock: 250 MHz from t0 = 400 ns (supply ramp in the first 5 ns; the T/H tracks while clk is low and the bias
* settles, 281 ns to 1 % at ss); edges
* E_n = t0 + n x 4 ns. rst_n rises 2 ns after E1; scan_en rises 2 ns after E8.
* The encoder's clock runs to the end; fosca_core's clock (clkc, the same pulses) stops low 3 ns after the capture
* edge E9, once that edge's pulse has ended: the shift reads only the encoder's scan register, frozen since E9, so
* the 31 shift edges need no clocked transistors (at a DC input the latches would decide the same word again), and
* the run simulates 9.75 clocked periods of fosca_core in place of 40.5 (docs/cost.md).
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice
.include ../cells/fosca_latch.spice
.include ../cells/fosca_core.spice

.param vid=0.0125
.param t0=400n per=4n
* t0 and per as vectors of the control section, for the count of clocked periods
.csparam t0={t0}
.csparam per={per}
vdd vdd 0 pwl(0 0 5n {vdd})
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
* fosca_core's clock: clk until tcore (clk is low there, so the switch makes no step), then low
.param tcore={t0+9*per+3n}
.csparam tcore={tcore}
bclkc clkc 0 v = time < {tcore} ? v(clk) : 0
vrst rst_n 0 pwl(0 0 {t0+per+2n} 0 {t0+per+2.05n} {vdd})
vscan scan_en 0 pwl(0 0 {t0+8*per+2n} 0 {t0+8*per+2.05n} {vdd})
vrefp vrefp 0 dc 0.7125
vrefn vrefn 0 dc 0.2875
* The differential input from two 50 ohm sources around 0.5 V; vidn carries vid in volts.
vvid vidn 0 dc {vid}
bip vps 0 v = 0.5 + v(vidn)/2
bin vns 0 v = 0.5 - v(vidn)/2
rsp vps vip 50
rsn vns vin 50
xcore vip vin vrefp vrefn clkc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 fosca_core

* analog -> digital at mid-supply, 10 ps bridge delay
aadc [clk rst_n scan_en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31] [dclk drst dscan td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30 td31] abr
.model abr adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* the encoder: inputs [clk rst_n scan_en t31 ... t1], outputs [scan_out code4 ... code0]
aenc [dclk drst dscan td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1] [dso dc4 dc3 dc2 dc1 dc0] enc
.model enc d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fosca_encoder.vvp"] delay=100p
* digital -> analog: 0 / vdd, 50 ps edges
adac [dso] [so] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
rso so 0 1meg
* vid as a node, for the input's code in the control section
rvid vidn 0 1meg

.option klu
* Device bypass and a step bound of one clock period (the clock's edges bound the steps while it runs); run
* against the deck without them (scan at tt, vid 12.5 mV: the same word, 6.2 min against 8.5; docs/cost.md).
.option bypass=1
.save v(so) v(clk) v(vidn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.control
tran 20p 562n 0 4n
let vh = 0.5*vecmax(v(clk))
* capture edge E9 = 400 + 36 = 436 ns; the latch outputs there, 50 ps before the edge
let tcap = 436n
let bits_differ = 0
let ones = 0
let word_lo = 0
let word_hi = 0
let latch_lo = 0
let latch_hi = 0
let i = 0
while i < 31
  let k = i + 1
  let tl = tcap - 50p
  meas tran latv find v(t$&k) at=$&tl
  let ts = tcap + 4n*i + 2n
  meas tran sb find v(so) at=$&ts
  let lbit = 0
  if latv gt vh
    let lbit = 1
  end
  let sbit = 0
  if sb gt vh
    let sbit = 1
  end
  let bit$&k = sbit
  if sbit ne lbit
    let bits_differ = bits_differ + 1
  end
  let ones = ones + sbit
  if i lt 16
    let word_lo = word_lo + sbit*2^i
    let latch_lo = latch_lo + lbit*2^i
  else
    let word_hi = word_hi + sbit*2^(i-16)
    let latch_hi = latch_hi + lbit*2^(i-16)
  end
  let i = i + 1
end
let vidv = v(vidn)[0]
let code_in = floor(vidv/0.025 + 16)
if code_in lt 0
  let code_in = 0
end
if code_in gt 31
  let code_in = 31
end
let code_error = ones - code_in
print bits_differ code_error ones code_in word_lo word_hi latch_lo latch_hi
print bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16
print bit17 bit18 bit19 bit20 bit21 bit22 bit23 bit24 bit25 bit26 bit27 bit28 bit29 bit30 bit31
* clocked periods of fosca_core in this run: from the clock's start to the end of its clock (tcore)
let periods = (tcore - t0)/per
print periods
rusage
.endc
.end
