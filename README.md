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

RESULTS_TABLE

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
