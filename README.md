# nepsdm

nepsdm is a hard macro for the IF receiver of a radio on SKY130. It is a second-order, 3-bit, discrete-time bandpass delta-sigma modulator clocked at fs = 10 MHz with an oversampling ratio of 64 (a 78 kHz band). Its centre frequency is programmed from DC to fs/4 in 16 settings by binary-weighted capacitor banks whose clocks are gated through transmission gates, so no switch sits in series with a bank capacitor. Full scale is ±0.4 V differential, the supply is 1.7 to 1.9 V and the temperature range is -40 to 85 C.

```
            +-------------------- summer (C_b, a1, a2 bank) -------------------+
            |                          ^                 ^                    |
 inp/inn ---+--> [C_in] --> (+) --> integrator 1 --x1--> [c bank] --> integrator 2 --x2
                            ^  ^          (OTA)                        (OTA)    |
                            |  +---- [g bank, crossed: -g x2] <------------------+
                            |                                                    |
                          [DAC] <---- q[6:0] <---- 7 StrongARM comparators <-- sum node
                                                   on a res_high_po ladder
 clk, en, rst --> clkgen (non-overlapping phases, wake-up counter, core reset)
 en ------------> bias (constant gm, start-up)
```

The loop and its coefficients follow the reference paper's programmable resonator (K. Yamamoto, A. Chan Carusone, F. P. Dawson, "A Delta-Sigma Modulator With a Widely Programmable Center Frequency and 82-dB Peak SNDR", IEEE Journal of Solid-State Circuits, 2008, Sections II and III-B). The bank codes of the 16 settings come from `model/coefficients.py` and are listed in the datasheet (doc/datasheet.md).

## Results

Every figure below comes from the schematic netlists (xschem netlists with junction areas and the SPICE levels' estimated wire loads), simulated by `signoff` on ngspice 45 at the commit that adds this table. The resonance, settling, stability, wake-up and power-down rows are from a whole `signoff run signoff/nepsdm.toml` in a clean clone. Its whole-modulator runs exceeded the 25 minutes they were then allowed. The mod and mod_hi rows are therefore from `signoff sim signoff/nepsdm.toml mod --corner C` (mod_hi at tt) of the same netlists. No figure comes from the model or from an extracted layout yet.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| integrator1_swing, DC setting, +0.25 FS (V) | ≤ 0.5 | 0.192 | 0.254 | 0.252 | 0.127 | met |
| integrator2_swing (V) | ≤ 0.5 | 0.062 | 0.065 | 0.070 | 0.051 | met |
| no_overload (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| dc_mean_code (FS) | ≤ 0.01 | 0.0005 | 0.0005 | 0.0005 | 0.0005 | met |
| model_agreement (%) | ≤ 10 | 48.7 | 52.5 | 63.9 | 37.0 | pending |
| hi_setting_tone (FS) | ≤ 0.01 | 0.0011 | | | | met |
| supply_current (mA) | ≤ 1.6 | 1.33 | | | | met |
| resonance_low, setting 1 (% fs) | ≤ 0.1 | 0.0013 | 0.0023 | 0.0024 | 0.0018 | met |
| resonance_mid, setting 8 (% fs) | ≤ 0.1 | 0.012 | 0.025 | 0.041 | 0.015 | met |
| resonance_high, setting 15 (% fs) | ≤ 0.1 | 0.048 | 0.26 | 0.31 | 0.038 | pending |
| integrator_settling (ns) | ≤ 40 | 40.2 | 42.8 | 43.8 | 31.8 | pending |
| pm_largest_load (deg) | ≥ 60 | 93.5 | 91.4 | 96.7 | 91.7 | met |
| pm_smallest_load (deg) | ≥ 60 | 55.6 | 52.5 | 57.2 | 60.6 | pending |
| pm_common_mode | ≥ 60 | not measured | | | | pending |
| wake_bias (ns) | ≤ 1000 | 107 | 119 | 121 | 95 | met |
| wake_normal (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| powerdown_current at 85 C (uA), stretch | < 1 | 0.24 | 0.034 | 0.034 | 1.74 | missed at ff_hot |

The OTA's DC gain in its integrator networks (stab) is 77.5 dB for the first OTA and 74.9 dB for the second at tt, and at least 70.1 dB at every corner. The core is released 800.4 ns after en at tt with en rising 0.5 ns after a clock edge. The model rows (sndr_worst, ktc_margin), the trim rows and the logic rows are not built yet and are listed in signoff/pending with every other open item.

The whole modulator has 1,080 MOSFETs (the DAC alone has 210), about 20% over the 900 that the architecture budgets. One whole-modulator run (mod, 310 cycles with Gear integration at a 1 ns step) took about 51 minutes of one core at tt while five such runs shared the machine, against the architecture's budget of under 15 minutes a corner. The sign-off is therefore well over the 30 minutes that CI aims at.

The project's own rows in signoff/review.toml hold the input sampling time constant (2.43 ns at ss_cold, at most 4 ns) and the comparator offset (sigma 2.14 mV over 20 fixed-seed draws, at most 3 mV). Both are met on the schematic.


## Set-up

```
python3 -m pip install -r requirements.txt
make check
```

`make` netlists every schematic, `make sim` runs the whole modulator at the typical corner and prints its figures, and `make check` is the test command: it runs the pytest tests and `signoff run` on every configuration in signoff/. `.ci/run` does all of this on a fresh machine and prints signoff/pending.

The project needs `signoff`, the sign-off command that is installed on these machines, besides ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic a block; xschem/draw/ holds the scripts that wrote them |
| spice/ | hand-written levels above the leaves: integrators, resonator, quantizer, top |
| benches/ | ngspice testbenches and the measurement scripts they call |
| model/ | coefficient table and the loop model (numpy, scipy) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement and model code; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| doc/ | datasheet, design review table, design failures |
