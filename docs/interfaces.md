# fosca-flash block interfaces

The contract between the blocks of fosca-flash: bias references, signal levels, clock phases and
port orders. The architecture (section "Blocks and ports") fixes the blocks; this page fixes the
numbers that let each block be designed and benched on its own. A block's bench shows its side of
the contract met, or its failure note in docs/failures.md says why not.

## Supplies and kit

- vdd 1.71 to 1.89 V, vss = 0. Corners tt (1.8 V, 27 C), ss (1.71 V, -40 C, res and cap high),
  ff (1.89 V, 85 C, res and cap low), as the locked limits file defines them.
- Devices: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_lvt,
  sky130_fd_pr__res_high_po (w, l in um; about 325 ohm/sq plus one head) and
  sky130_fd_pr__cap_mim_m3_1 (w, l in um; about 2 fF/um2). All are subcircuits of the kit
  (instance names start with X), sizes in um (the kit sets `.option scale=1u`), bulk of every nMOS on vss.
- Matched or averaged devices are separate instances: `m=` shares one mismatch draw.

## Bias (fosca_bias → vbn, vbp)

| net | definition | who uses it |
|---|---|---|
| vbn | gate voltage at which one nfet_01v8 W = 4 um, L = 1 um (source on vss, saturated) carries I_U = 10 uA at tt, 27 C | preamp tails (array), latch-free |
| vbp | gate voltage at which one pfet_01v8 W = 8 um, L = 1 um (source on vdd, saturated) carries I_U = 10 uA at tt, 27 C | T/H follower sources, ladder end-follower sources |

Consumers mirror with L = 1 um and width in multiples of the unit (n units in parallel as n separate
instances, or one instance of n x W where mismatch of the source does not matter). I_U is set by a
constant-gm loop on a res_high_po resistor, so it moves over process and temperature such that gm x R
of a res_high_po load stays near constant; each consumer's bench reports its current at each corner.

## Signal levels

| node | level |
|---|---|
| vip, vin | 0.5 V common mode, 0.3 to 0.7 V each, 0.8 V p-p differential; from 50 ohm per side |
| vrefp, vrefn | 0.7125 V, 0.2875 V (ideal sources in the benches: the chip's reference buffer) |
| hp, hn (held) | input + abs(Vgs) of the lvt follower, about 1.0 to 1.15 V at mid-scale; gain G of the follower about 0.85 to 0.95 |
| r0 ... r17 | r_i = F(vrefn) + i x (F(vrefp) - F(vrefn))/17, F the T/H follower's transfer; ladder centre = held common mode within 20 mV |
| op_k, on_k | array outputs at the latch inputs, common mode 1.1 to 1.3 V, differential gain A ≥ 3.5 from the held differential |
| t1 ... t31 | latch outputs, full CMOS swing; t_k = 1 when the input lies above threshold k = (k - 16) x 25 mV |

## Array output ports

The architecture lists op1 on1 ... op31 on31. fosca_array also brings out the places of the two
clocked dummy latches, k = 0 (midpoint between p = 0 and 1) and k = 32 (midpoint between p = 16 and 17),
so that fosca_core can put the dummy latches there:

`fosca_array hp hn r0 r1 ... r17 vbn eqb op0 on0 op1 on1 ... op31 on31 op32 on32 vdd vss`

eqb (after vbn, as the architecture places the equalisers' phase) drives the pMOS equaliser across each preamp's
outputs: low in track (equalised), high from just after the sampling instant to the next track (design review C2).

## Clock (fosca_clkgen)

`fosca_clkgen clk phs phsb lclk eqb vdd vss`; clk is a 250 MHz, 0-to-vdd square wave (40-60 % duty,
50 ps edges in the benches). Only clk↑ is used.

Every event holds in every period at tt, ss and ff over 1.71-1.89 V and -40 to 85 C; the figures are the clkgen
bench's (every period of three duties, 40, 50 and 60 %; rows clock_period, clock_d2 and clock_lclk; the clean-clone
CI run on fabe5ba), at tt 1.8 V 27 C and, in brackets, the least and greatest over that range.

| event | when |
|---|---|
| phs↓ (hold starts, the sampling instant) | clk↑ + ≤ 150 ps: 121 ps (89-150 ps) |
| lclk↑ (latches decide) | clk↑ + D1: 1.40 ns (0.95-2.08 ns) |
| phs↑ (track starts) | lclk↑ + D2, D2 ≥ the latches' decision time (3.5 mV at the latch, 1 mV at the input; lclk↑ to q at vdd/2) at the same corner, supply and temperature + 0.1 ns: D2 0.65 ns (0.50-0.90 ns), decision 0.35 ns (0.26-0.46 ns) |
| lclk↓ (latches reset, SR latches hold) | when the hold ends: phs↑ + 0.25 ns, lclk↑ + 0.90 ns (0.68-1.20 ns); 1.82 ns (at least 0.87 ns) before the next sampling instant |
| encoder registers t1..t31 | next clk↑ (4.0 ns) |
| the period | D1 + D2 + acquisition 0.7 ns + guard 0.2 ns ≤ 4.0 ns: 1.04 ns left (0.12 ns at ss 1.71 V 85 C) |

phsb is the complement of phs (the T/H dummy switch). lclk drives 33 latches (about 33 x 10-20 fF). eqb follows
phs inverted, two gate delays later (eqb rises just after phs falls, falls just after phs rises), and drives 18
equaliser gates (about 0.15 pF).

## Latch (fosca_latch)

`fosca_latch inp inn lclk q vdd vss`: StrongARM, nMOS input pair for an input common mode of
1.1-1.3 V; lclk high = evaluate, low = reset (all four internal nodes pulled to vdd); NAND SR latch
and output buffer so q holds through reset. q = 1 when v(inp) > v(inn) at lclk↑.

## Logic (rtl/fosca_encoder.sv)

`fosca_encoder clk rst_n therm[30:0] scan_en code[4:0] scan_out` as in the architecture. In the
benches it runs in ngspice's d_cosim (Icarus) through a wrapper with one input vector and one
output vector; every bridge and gate has its delay given.
