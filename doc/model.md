# Loop model

The model (model/loop.py) runs the loop equations sample by sample in full-scale units, with each circuit effect written as a term of those equations:

    y[n]    = a1·x1[n] + a2·x2[n] + u[n] + e_sum[n]
    v[n]    = word[code], code = number of comparators with y[n] above their threshold
    x1[n+1] = p1·x1[n] + γ1·(1 − ε1)·(c1·u[n] − Σ w_k (s_k[n] − r·s_k[n−1]) − g·x2[n]) + e1[n]
    x2[n+1] = p2·x2[n] + γ2·(1 − ε2)·c·x1[n+1] + e2[n]

The coefficients c1, g, c, a1 and a2 are the netlist's capacitor ratios at the setting's bank codes (model/netlist.py). Every other parameter comes from a block simulation at the corner (model/blocks.py), run by the model bench (benches/model.py) through the corner's header and cells.

| term | in the equations | parameter | block run |
|---|---|---|---|
| finite gain | pole p = (1 + 1/(Aβ_h))/(1 + 1/(Aβ)), transfer γ = 1/(1 + 1/(Aβ)) | each OTA's DC gain A in its integrating network | benches/stab.sp |
| settling | ε = exp(−(T − t_d)/τ) of each transfer is lost | start delay t_d and τ of each integrator's step at setting 15, τ scaled by C_L/β | benches/settle.sp with benches/step.sp |
| DAC levels | unit weights w_k and memory r | seven units against a kit unit, each code held two cycles | DAC deck |
| thresholds | comparator thresholds in units of y | slow ramp of u through the summer and quantizer, x1 and x2 at the common mode | quantizer deck |
| comparator offsets | seeded draws added to the thresholds | σ of 3 mV at the comparator inputs, over the summing node's gain | same deck (gain) |
| kT/C | e1, e2, e_sum | 4kTC of every sampled capacitor over its integrating capacitor, kT/C of the summing node | netlist capacitors |
| OTA noise | added to e1 and e2 | input-referred density in band plus the white floor folded up to 1/(4τ) | .noise on the stab networks |
| trim | word[code] | the table that `trim_table` measures | model only |

β, β_h and C_L come from the netlist's capacitors at the setting, with two estimates the leaf netlists do not hold: 0.1 pF a side at each virtual ground (OTA input and wiring) and 0.14 pF a side at each output. The charge that is still on the sampling capacitors when they open is lost to the integrator (see the settling note in doc/failures.md), so incomplete settling scales the transfer and the next phase samples the short value. The charge-transfer phases are the clock generator's shortest, 45.2 ns for the first integrator and 47.3 ns for the second.

The OTA noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The in-band density stays in band, and the white floor (read from 5 to 20 MHz) between fs/2 and the closed loop's noise bandwidth 1/(4τ) is folded into it. It enters as charge on every capacitor at the virtual ground.

`trim_table(levels)` runs the calibration loop as the sequencer will: the loop at the DC setting with the input feed-forward on the common mode, the sign comparator alone, one DAC level as its input, 2^16 cycles a code, the sign bit averaged. Levels are in FS of the single-bit reference, which is 0.25 of the normal-mode DAC levels (the 1.1/0.7 V calibration references against the single-bit DAC's C_in on 1.3/0.5 V).

## Figures

benches/model.py sweeps a coherent tone at each setting's centre frequency (k·fs/60 rounded to an odd bin, a quarter of the band at the DC setting) over 0.6 to 0.95 FS, 16384 samples with two tone phases averaged at each amplitude, and takes the best amplitude at which both integrators stay within ±0.5 V and the quantizer input within half a step of the outer levels. The SNDR is taken over a band fs/128 wide about the centre frequency with a Hann window (model/sndr.py). `ktc_margin_db` is the in-band error of the model without its noise terms at the worst setting's peak amplitude (four records of 65536 samples), over the in-band output of the same model with its quantizer taken as v = y and only its kT/C terms on, at 85 C.

The figures are the model's, from the model bench in the CI run at dc550e9, with block parameters simulated on the extracted OTA and g bank and the other cells as schematics.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sndr_min_db | ≥ 60 | 66.12 (setting 15) | 63.22 (setting 15) | 63.68 (setting 15) | 65.62 (setting 12) |
| sndr_dc_db | ≥ 76, stretch | 79.12 | 80.11 | 78.86 | 78.07 |
| ktc_margin_db | ≥ 10 | 10.79 | 11.94 | 11.36 | 9.45 |
| a0_int1_db, a0_int2_db | | 75.14, 75.80 | 74.84, 75.98 | 74.82, 75.11 | 73.10, 71.43 |
| delay1_ns, tau1_ns | | 1.68, 5.40 | 0.48, 8.13 | 1.45, 7.78 | 1.53, 3.88 |
| delay2_ns, tau2_ns | | 1.56, 5.37 | 2.04, 7.41 | 1.41, 7.52 | 1.43, 4.26 |
| sum_gain | | 0.213 | 0.220 | 0.221 | 0.204 |
| threshold_scale | | 0.79 | 0.70 | 0.70 | 0.84 |
| ota1_noise_nv (per rtHz at fs/4) | | 8.96 | 8.34 | 10.35 | 9.27 |

The thresholds come out 0.70 to 0.84 of the nominal (2i − 6)/7 in units of y, which raises the quantizer's gain. In the whole-modulator runs the comparators decide up to a level away from them, depending on the previous code (README, Model).

## Where the margin goes

The README (Model) gives each term's cost at every corner.

## Planted fault

tests/faults/ota_cascode_bias_wide.patch draws the OTA's output cascode bias diode 3 um wide in place of 1 um, in the schematic and the layout. The CI run at dc550e9 caught it through its [[fault]] entry, which was then taken out of CI for time (signoff/pending). On a copy with the patch and `make all`, the stab networks read 48.1 and 48.9 dB of DC gain at tt and the model bench read sndr_min_db = 57.32 (setting 15), against 65.82 without it. Only tt was run.

## Cost

One run of the bench took 456 CPU-seconds at tt and 469 at ss_cold (user time from `/usr/bin/time` around `signoff sim`, with the machine shared by about seven other simulations), over the 5 CPU-minutes we aimed for. In hand runs at tt the step deck alone took 154 CPU-seconds, and the model's sweep and margin about 50.
