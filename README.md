# Lonsac

Lonsac is a 2.4 GHz fractional-N clock synthesiser IP on SKY130 at 1.8 V. It makes the sampling
clock of a time-interleaved pipelined ADC that sits among noisy digital blocks. A 100 MHz
reference is multiplied to 2.34 to 2.46 GHz by a type-II charge-pump loop whose divider is
dithered by a third-order MASH 1-1-1 (N.F from 23.4 to 24.6, 20 fraction bits). The oscillator is
an NMOS cross-coupled LC VCO whose tail current is filtered, with MOS varactors for fine tuning and
a 4-bit MIM bank for coarse tuning. Circuits are hand-written SPICE on the sky130A kit, logic is
SystemVerilog.

```
ref_clk ──► PFD ──up/dn/offs──► charge pump ──► 3rd-order filter ──vtune──► VCO core + 4-bit bank ──► output buffer ──► clk_out
             │ late, wide          ▲ icp[5:0], hold  │ vt_low, vt_high          ▲ band[3:0]  coil (pi)      │ (own regulated rail)
             ▲                     │                                              │                           ▼ div_in
             └── div_clk ◄── 2/3 chain (TSPC first cell) ◄──────────── p[3:0] ── MASH 1-1-1 (div_clk domain)
bias (bandgap, V-to-I): VCO tail, pump unit current, vmid, varactor gate bias, buffer rail reference
```

## Results

RESULTS_TABLE

## Running it

Set-up, then the main job (the whole sign-off on every configuration in `signoff/`):

    make setup && make signoff

The tests, which `.ci/run` calls:

    make test

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is
on `signoff/pending`, which CI prints. It also needs ngspice 45 with XSPICE and Icarus's `ivlng`
co-simulation library, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with the venv
module, and make. `.ci/run` installs the Debian packages and the Python packages it uses
(`requirements.txt`) into `build/venv`.

A single bench at one corner, while designing:

    signoff sim signoff/lonsac.toml vco --corner tt

## Blocks

One leaf block a file under `spice/`. The parents `vco.sp`, `divider.sp` and `lonsac.sp` only
instantiate leaves.

| Block | Ports | Design |
|---|---|---|
| `coil` | a b ct sub | pi model of the 2 nH differential coil, Q = 11 at 2.4 GHz, metal temperature coefficient on its loss resistors; not drawn |
| `vco_core` | outp outn vtune vgate ibias vdd vss | NMOS pair 640/0.3 um, 4 mA tail mirror with an RC-filtered gate and 2 pF on the tail node, AC-coupled `cap_var_lvt` varactors with their wells on vtune |
| `vco_bank` | outp outn b0 b1 b2 b3 vdd vss | fixed 0.74 pF plus a binary MIM-switch-MIM bank, about 21 to 25 MHz a step; bK high removes bit K |
| `out_buffer` | inp inn en vref clk_out div_in vdd vss | AC-coupled lvt differential pair, then self-biased lvt inverter chains to the 100 fF ADC clock input and to the divider, all on a 1.47 V native-NMOS rail regulated from vref |
| `div23_tspc` | clk p modin out modout vdd vss | first 2/3 cell in TSPC logic with an AC-coupled input stage, divides 3.2 GHz at ss 125 C |
| `div23` | clk p modin out modout vdd vss | static CMOS 2/3 cell, cells 2 to 4 |
| `pfd` | ref div up upb dn dnb offs late wide vdd vss | tri-state PFD, 1.5 ns offset pulse, `late` latched at the end of the offset pulse, `wide` beyond 3.5 ns |
| `charge_pump` | up upb dn dnb offs icp0..icp5 hold iunit vmid vtune vt_low vt_high vdd vss | current steering, 10 uA units, codes 1 to 63, own sink for the offset, hold to vmid, vtune comparators; `vtune` here is the pump output |
| `loop_filter` | in vtune vdd | C1 1.5 pF, R2 18 k with C2 47 pF, R3 15 k, C3 0.6 pF, returned to vdd |
| `bias` | en ivco iunit vmid vgate vref vdd vss | PNP bandgap with start-up, V-to-I through the filter's poly type, 100 uA to the VCO, 10 uA to the pump |
| `mash111` (RTL) | clk rst_n n_int[4:0] frac[19:0] first_order p[3:0] | three 20-bit accumulators, p = N - 16 + c in 4..12, asynchronous reset to p = 0 |

## Benches

| Bench | What runs | Figures |
|---|---|---|
| `vco` | `benches/vco.sp`: bias inputs, VCO with coil, bank, buffer and the real divider as load, 16 bands at 0.35 V, vdd/2 and vdd - 0.35 V | f_low_ghz, f_high_ghz, overlap_min_pct; Kvco, reach, steps, wells capacitance, pushing, buffer delay per volt, band 8 drift from -40 to 125 C |
| `loop` | `benches/loop.py`: its own VCO sweep picks band and vtune for N.F = 23.7, then the whole transistor loop with the MASH in ngspice's `d_cosim` (Icarus) and kit `dfrtp_1` output flops, starting with a 1 ns phase error | locked, power_mw, run_minutes and the lock detail |

Lock means: over the last 50 reference cycles `wide` never rises, every division cycle's VCO count
equals its modulus within one, the reference and divider edge counts agree, and vtune stays inside
0.35 V to vdd - 0.35 V.

The whole transistor loop is slow in ngspice. At tt it has about 600 transistors and 4,200
equations at 8 ps steps, and 2 us of loop time took 61 minutes on one core (run `t1` below), so
the plan's 3 us would take about 90 minutes. That is over the 30 minutes a corner for which the
specification accepts one run; its two-run form (a behavioural settling run and ten cycles on
transistors) is not built yet and stands in `signoff/pending`. The bench runs 2 us: the tt loop
settles inside the modulator's dither by about 0.8 us, and the last 0.5 us are judged.

Other benches, run by hand while designing (not part of the sign-off run): `benches/bias.sp`,
`benches/out_buffer.sp`, `benches/divider.sp`, `benches/pump.sp`, `benches/mash_cosim.sp`.

## Documents

- `doc/design_review.rst`: the review findings, the fixes as built and what covers them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `signoff/pending`: what is not met or not built yet.
