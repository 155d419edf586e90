fosca_encoder cosimulation smoke test: ngspice drives the Icarus image through bridges
* The encoder (rtl/fosca_encoder.sv inside benches/fosca_encoder_cosim.sv, built by `make cosim` into
* build/cosim/fosca_encoder.vvp) runs in d_cosim (simulation = "ivlng"). Analog sources give clk, rst_n,
* scan_en and t1..t31 (0 / vdd); adc_bridges turn them into digital nodes; the encoder's code and scan_out
* come back through dac_bridges as analog nodes c0..c4, so. Every bridge and the cosim have their delays.
*
* clk: 250 MHz, rising at 1 + 4k ns (edges E0 = 1 ns, E1 = 5 ns, ...). rst_n rises at 2.5 ns.
* Word A, t1..t13 = 1 (code 13), until 30.5 ns: code_a is read at 27.5 ns (word of E3, code after E6).
* Word B from 30.55 ns: t1..t20 = 1 except t5 = 0, and t25 = 1 (20 ones): registered at E8 = 33 ns,
*   code_b read at 47.5 ns (after E11; latency 3). scan_en rises at 39 ns: capture at E10 = 41 ns loads word B.
* Word C = not B from 45.05 ns, after the capture: it must not reach the scan register.
* scan_out bit i is read at 43 + 4i ns (after E10+i); scan_word = sum of bit i x 2^i, expected 17825775;
* scan_bits_differ counts the bits that differ from word B; code_c at 175 ns checks that conversion ran on.

.param vth=0.5
Vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vrst rst_n 0 pwl(0 0 2.5n 0 2.55n {vdd})
Vscan scan_en 0 pwl(0 0 39n 0 39.05n {vdd} 170n {vdd} 170.05n 0)
Vt1 t1 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt2 t2 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt3 t3 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt4 t4 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt5 t5 0 pwl(0 {vdd} 30.5n {vdd} 30.55n 0 45n 0 45.05n {vdd})
Vt6 t6 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt7 t7 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt8 t8 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt9 t9 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt10 t10 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt11 t11 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt12 t12 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt13 t13 0 pwl(0 {vdd} 30.5n {vdd} 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt14 t14 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt15 t15 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt16 t16 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt17 t17 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt18 t18 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt19 t19 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt20 t20 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt21 t21 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt22 t22 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt23 t23 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt24 t24 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt25 t25 0 pwl(0 0 30.5n 0 30.55n {vdd} 45n {vdd} 45.05n 0)
Vt26 t26 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt27 t27 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt28 t28 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt29 t29 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt30 t30 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})
Vt31 t31 0 pwl(0 0 30.5n 0 30.55n 0 45n 0 45.05n {vdd})

* analog -> digital: threshold at mid-supply, 10 ps bridge delay
aadc [clk rst_n scan_en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31] [dclk drst dscan td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30 td31] abr
.model abr adc_bridge in_low={vth*vdd} in_high={vth*vdd} rise_delay=10p fall_delay=10p
* the encoder: one input list [clk rst_n scan_en t31 ... t1] that fills the module's ports in order, each
* from its most significant bit (benches/fosca_encoder_cosim.sv), one output list [scan_out code4 ... code0]
aenc [dclk drst dscan td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1] [dso dc4 dc3 dc2 dc1 dc0] enc
.model enc d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fosca_encoder.vvp"] delay=100p
* digital -> analog: 0 / vdd, 50 ps edges
adac [dc0 dc1 dc2 dc3 dc4 dso] [c0 c1 c2 c3 c4 so] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
Rl0 c0 0 1meg
Rl1 c1 0 1meg
Rl2 c2 0 1meg
Rl3 c3 0 1meg
Rl4 c4 0 1meg
Rl5 so 0 1meg

.save v(c0) v(c1) v(c2) v(c3) v(c4) v(so) v(clk)
.control
set num_threads=1
tran 20p 176n
let vh = 0.5*vecmax(v(clk))
* code read back: bit i is 1 when its analog node is above vdd/2
foreach tm 27.5n 47.5n 175n
  let cv = 0
  let b = 0
  while b < 5
    meas tran cb find v(c$&b) at=$tm
    if cb gt vh
      let cv = cv + 2^b
    end
    let b = b + 1
  end
  let code_$tm = cv
end
let code_a = code_27.5n
let code_b = code_47.5n
let code_c = code_175n
print code_a code_b code_c
let expect = vector(31)
let expect[0] = 1
let expect[1] = 1
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
let expect[7] = 1
let expect[8] = 1
let expect[9] = 1
let expect[10] = 1
let expect[11] = 1
let expect[12] = 1
let expect[13] = 1
let expect[14] = 1
let expect[15] = 1
let expect[16] = 1
let expect[17] = 1
let expect[18] = 1
let expect[19] = 1
let expect[20] = 0
let expect[21] = 0
let expect[22] = 0
let expect[23] = 0
let expect[24] = 1
let expect[25] = 0
let expect[26] = 0
let expect[27] = 0
let expect[28] = 0
let expect[29] = 0
let expect[30] = 0
let scan_word = 0
let scan_bits_differ = 0
let i = 0
while i < 31
  let ti = 43n + 4n*i
  meas tran sb find v(so) at=$&ti
  let bit = 0
  if sb gt vh
    let bit = 1
    let scan_word = scan_word + 2^i
  end
  if bit ne expect[i]
    let scan_bits_differ = scan_bits_differ + 1
  end
  let i = i + 1
end
print scan_word scan_bits_differ
.endc
.end
