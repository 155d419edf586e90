fosca-flash sim bench: the whole converter as transistors on a ramp and a near-Nyquist sine
* fosca_core with the encoder cosimulated (rtl/fosca_encoder.sv through benches/fosca_encoder_cosim.sv, built by
* `make cosim`; d_cosim, Icarus), 250 MS/s. The clock starts at t0 = 400 ns after a 5 ns supply ramp (the T/H
* tracks while clk is low, and the bias settles: 281 ns to 1 % at ss); rst_n rises 2 ns after edge E1 (E_n = t0 + n x 4 ns).
*   ramp: vid from -0.42 V (held from t = 0) to +0.42 V over 136 periods from E4: 4.05 samples per 25 mV code (the architecture asks at least 4);
*   sine: from the end of the ramp, vid = 0.3776 sin(2 pi 121.09375 MHz (t - t_sine)): -0.5 dBFS of the 0.8 V p-p
*         range, 31 cycles in 64 samples (coherent); 8 periods to settle, then 64 samples.
* The deck writes clk, phs (the sampling instants), vid and the five code bits (as analog nodes through
* dac_bridges) to sim.txt; benches/sim_post.py finds the sampling instants and the codes, aligns the encoder's
* latency on the ramp, and prints DNL, INL and missing codes from the ramp's histogram and SNDR and code errors
* on the sine. The deck prints the mean supply power over the 64 whole periods of the sine (power_mw).
.include ../cells/fosca_bias.spice
.include ../cells/fosca_clkgen.spice
.include ../cells/fosca_th.spice
.include ../cells/fosca_ladder.spice
.include ../cells/fosca_array.spice
.include ../cells/fosca_latch.spice
.include ../cells/fosca_core.spice

.param t0=400n per=4n nramp=136 nsettle=8 nsine=64
.param tr0={t0+4*per} tr1={tr0+nramp*per} ts0={tr1+nsettle*per} ts1={ts0+nsine*per}
.param amp=0.3776 fin=121.09375e6
vdd vdd 0 pwl(0 0 5n {vdd})
vclk clk 0 pulse(0 {vdd} {t0} 50p 50p {per/2-50p} {per})
vrst rst_n 0 pwl(0 0 {t0+per+2n} 0 {t0+per+2.05n} {vdd})
vscan scan_en 0 dc 0
vrefp vrefp 0 dc 0.7125
vrefn vrefn 0 dc 0.2875
* vid: ramp, then the sine from tr1
bvid vidn 0 v = time < tr1 ? max(-0.42, -0.42 + 0.84*(time - tr0)/(nramp*per)) : amp*sin(2*pi*fin*(time - tr1))
bip vps 0 v = 0.5 + v(vidn)/2
bin vns 0 v = 0.5 - v(vidn)/2
rsp vps vip 50
rsn vns vin 50
xcore vip vin vrefp vrefn clk t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vdd 0 fosca_core

* analog -> digital at mid-supply, 10 ps bridge delay
aadc [clk rst_n scan_en t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31] [dclk drst dscan td1 td2 td3 td4 td5 td6 td7 td8 td9 td10 td11 td12 td13 td14 td15 td16 td17 td18 td19 td20 td21 td22 td23 td24 td25 td26 td27 td28 td29 td30 td31] abr
.model abr adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
* the encoder: inputs [clk rst_n scan_en t31 ... t1], outputs [scan_out code4 ... code0]
aenc [dclk drst dscan td31 td30 td29 td28 td27 td26 td25 td24 td23 td22 td21 td20 td19 td18 td17 td16 td15 td14 td13 td12 td11 td10 td9 td8 td7 td6 td5 td4 td3 td2 td1] [dso dc4 dc3 dc2 dc1 dc0] enc
.model enc d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/fosca_encoder.vvp"] delay=100p
* digital -> analog: 0 / vdd, 50 ps edges
adac [dc0 dc1 dc2 dc3 dc4] [c0 c1 c2 c3 c4] dbr
.model dbr dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
rc0 c0 0 1meg
rc1 c1 0 1meg
rc2 c2 0 1meg
rc3 c3 0 1meg
rc4 c4 0 1meg

.option klu
* Device bypass and a step bound of one clock period (the clock's edges bound the steps while it runs); run
* against the deck without them (sim at tt: 17.40 mW against 17.38, no missing code either way, 35 min against 40.5; docs/cost.md).
.option bypass=1
.save v(clk) v(xcore.phs) v(vidn) v(c0) v(c1) v(c2) v(c3) v(c4) i(vdd)
.control
tran 20p 1.268u 0 4n
let tsa = 400n + 4n*(4 + 136 + 8)
let tsb = tsa + 64*4n
meas tran isine avg i(vdd) from=$&tsa to=$&tsb
let power_mw = -1e3*isine*vecmax(v(clk))
print power_mw
wrdata sim.txt v(clk) v(xcore.phs) v(vidn) v(c0) v(c1) v(c2) v(c3) v(c4)
.endc
.end
