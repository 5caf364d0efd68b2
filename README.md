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

The figures below come from one `.ci/run` in a clean clone with an empty HOME, on ngspice 45 through `signoff`, at commit 7a6b38f. It ran alone on this machine's 8 cores and took 50 minutes. The leaf cells are their xschem netlists with junction areas and the SPICE levels' estimated wire loads. The g bank and the OTA are their extracted layouts (Magic, capacitance only) in every models configuration; both OTAs are the one drawn cell, simulated from its extraction with each device's fingers joined. Nothing comes from the model yet. The later commits only move the layout scripts' shared procedures into one file, which leaves the extracted netlists unchanged, and edit documents.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| integrator1_swing, DC setting, +0.25 FS (V) | ≤ 0.5 | 0.184 | 0.256 | 0.241 | 0.116 | met |
| integrator2_swing (V) | ≤ 0.5 | 0.061 | 0.082 | 0.077 | 0.046 | met |
| no_overload (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| dc_mean_code (FS) | ≤ 0.01 | 0.0014 | 0.00048 | 0.00048 | 0.00048 | met |
| model_agreement (%) | ≤ 10 | 52.6 | 66.9 | 65.3 | 30.1 | pending |
| hi_setting_tone (FS) | ≤ 0.01 | 0.0024 | | | | met |
| supply_current (mA) | ≤ 1.6 | 1.519 | | | | met |
| resonance_low, setting 1 (% fs) | ≤ 0.1 | 0.0225 | 0.0191 | 0.0192 | 0.0273 | met |
| resonance_mid, setting 8 (% fs) | ≤ 0.1 | 0.0366 | 0.0515 | 0.0447 | 0.0456 | met |
| resonance_high, setting 15 (% fs) | ≤ 0.1 | 0.101 | 0.348 | 0.303 | 0.105 | pending |
| integrator_settling (ns) | ≤ 40 | 44.6 | 65.7 | 65.1 | 34.6 | pending |
| pm_largest_load (deg) | ≥ 60 | 92.7 | 93.9 | 96.6 | 91.3 | met |
| pm_smallest_load (deg) | ≥ 60 | 64.3 | 63.2 | 64.9 | 65.5 | met |
| pm_common_mode (deg) | ≥ 60 | 79.4 | 84.0 | 80.0 | 82.0 | met |
| wake_bias (ns) | ≤ 1000 | 110 | 122 | 122 | 103 | met |
| wake_normal (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| powerdown_current at 85 C (uA), stretch | < 1 | 0.021 | 0.017 | 0.017 | 0.033 | met |

hi_setting_tone and supply_current are set at the typical corner alone. Rows marked pending carry their reasons in signoff/pending, and the model, trim, logic and flow rows have no bench yet. The resonator rows come from testbenches whose phases are sources with the clock generator's shortest phases (ss_hot) behind 300 ohm; the clock generator itself is in the whole-modulator and wake-up runs.

The extracted OTA costs a little everywhere against its schematic (the `.ci/run` at commit 474bb82): integrator_settling 0.7 to 2.7 ns, resonance_high 0.001 to 0.024% fs (0.096% fs at tt before, now just over the row), and pm_smallest_load 0.6 to 1.1 degrees. The first OTA's DC gain in its integrator network is 75.7, 75.8, 75.2 and 71.7 dB at tt, ss_cold, ss_hot and ff_hot, extracted as on the schematic (the OTA configuration's stab runs). With the outputs 0.25 V apart a side it is 67.0 dB at ff_hot, short of the plan's 70 dB there.

The project's own rows (signoff/review.toml), from the same run:

| row | limit | figures | status |
|---|---|---|---|
| input_switch_tau, ss_cold (ns) | ≤ 4 | 2.43 | met |
| comparator_offset, sigma of 20 draws at tt (mV) | ≤ 3 | 2.10 | met |
| resonance_mismatch, setting 15, 20 draws at tt (% fs) | ≤ 0.1 | 0.093 to 0.115 | pending |
| code_change_start, tt and ss_cold (FS) | ≤ 0.002 | 0.00036, 0.00073 | met |
| code_change_codes (cycles) | 0 | 0, 0 | met |
| resonance_mid_short, setting 8, tt and ss_cold (% fs) | ≤ 0.1 | 0.038, 0.050 | met |

The code-change bench ends its comparison at the first decision that differs between its two starts and counts it only if their summing nodes lie more than 0.002 FS apart. At ss_cold the third decision went two ways with the summing nodes within that, as it did in the earlier CI run, where the bench still compared every cycle and failed (doc/failures.md).

The OTA's own configuration (signoff/ota.toml) passes DRC and LVS and catches its layout fault. Its phase margin in the first integrator's networks, with Magic's extraction of the OTA and the schematic bias, is 65.96 degrees at tt, 67.05 at ss_cold, 67.85 at ss_hot and 65.37 at ff_hot, against 66.6 to 69.9 on the schematic; the extraction with joined fingers gives 66.07 at tt. The row itself stays open, because signoff measures it only once the bias cell is drawn too (signoff/pending). The g bank's configuration (signoff/bank_g.toml) passes DRC and LVS and catches its layout fault, and its settling item with the other cells as schematics reads 44.4 ns at tt, 64.6 at ss_cold, 62.4 at ss_hot and 34.0 at ff_hot. Crossed corners are in doc/crossed_corners.md.

## Layout

The g bank (layout/bank_g.tcl) is a 24 by 18 array of 2.2 um MIM units, the inner 22 by 16 in use and a ring of dummies outside. Each column holds one bit, p and n columns alternate, and a column and its mirror image about the centre hold the same bit, so each bit's units centre on the array. Each unit's top plate reaches its bit on a metal 4 track midway between a p and an n bottom plate, so the track's coupling cancels in the differential charge. The gating transistors sit in two rows below the array, each top-plate track beside its own switches. A bit that is off has a floating top plate that follows its bottom plate, so vss shields run between the bits' top-plate buses and between the columns, and the virtual grounds lie apart in the gate rows. They keep the coupling of any off bit into a selected bit or a virtual ground balanced between the sides within 0.43 fF, where 5.5 fF had moved the ring at setting 15 by 0.05% fs (doc/failures.md). The cell is 15,886 um², with 1,356 fF of extracted wiring. A drawn unit carries about 0.59 fF more between its plates than the model's area gives, so the schematic C_i1 in the input branch carries the same as an estimate (54 fF a side). Drawing C_i1 into this array confirmed that figure within 0.1 fF, but its output wiring slowed the first integrator's step by 2 to 4.7 ns, so that drawing was not kept.

![g bank layout](doc/bank_g_layout.png)

The first OTA (layout/ota.tcl) is drawn in eight rows, mirrored about its centre line: the pMOS sources and tail, the output cascodes, the input pair, the input cascodes with the fold devices, the sinks, the bias, the CMFB switches and logic, and the CMFB capacitors. The input pair is interdigitated ABBA in four groups of 14 fingers. The fold, pair-drain and output nets take the tracks nearest their devices, and each p and n pair shares one track, so the two sides carry 64.9 and 65.8 fF on the fold nodes and 74.5 and 75.0 fF on the outputs (Magic's extraction through `signoff extract`, while drawing). The cell is 20,500 um² (136 by 151 um), with 2,059 fF of extracted wiring (the CI run above).

![first OTA layout](doc/ota_layout.png)

## Simulation cost

Analysis time of one run of each bench in the CI run above (review, bank_g and ota benches from the run at commit 474bb82, as wall time), with eight runs sharing the machine's 8 cores, so on the high side of an idle core:

| bench | runs in CI | time of one run |
|---|---|---|
| mod | 4 corners | 29 to 35 min |
| mod_hi | tt | 33 min |
| res_lo, res_mid, res_hi | 4 corners each | 8.7 to 10.5 min |
| wake | 4 corners | 2.7 to 3.1 min |
| settle | 4 corners | about 3 min |
| pd | 4 corners | 22 to 24 s |
| stab | 4 corners | 10 s |
| res_mm (review) | 20 draws at tt | under 1 min a draw |
| code_change (review) | tt, ss_cold | about 2 min |
| res_short8 (review) | tt, ss_cold, and twice more for the fault | under 1 min |
| cmp_offset (review) | 20 draws at tt | 3 s a draw |
| switch (review) | ss_cold | 14 s |
| int1_settle (bank_g) | 4 corners | about 3 min |
| ota_stab (ota) | 4 corners | 0.7 to 1.5 min with Magic's extraction of the OTA (runs while drawing it) |

The sum is about 350 core-minutes, and the configurations run one after another, each spreading its benches over every core. On 8 cores `.ci/run` took 50 minutes; on a 2-core machine it would need about three hours, over the 120 minutes that CI allows. The whole-modulator runs (1,034 MOSFETs, 300 cycles) are the largest part, so they are the next cost to cut.

The cost came down from the first CI run, which did not finish within 120 minutes. The resonator testbenches take their phases from sources with the clock generator's shortest phases behind 300 ohm, which halved their time: the generator's 164 transistors and the inner edges of its delay chains were 45% of it. Every transient deck uses the trapezoidal rule with steps of at most 2 ns and KLU. Against 0.25 ns steps, that moves the ring at setting 15 by 0.0004% fs, where 5 ns steps move it by 0.004% fs and Gear at 5 ns by 0.038% fs. In the whole modulator it took 0.44 times the time of the former Gear with 10 ns steps over the first 60 cycles, with the same mean code. These comparisons come from shortened runs at tt while designing (51 resonator cycles and 61 whole-modulator cycles, schematic with the extracted g bank and the OTA's schematic, six runs at a time on the 8 cores). The wake-up run is 3.1 us long, and every transient deck saves only the vectors its script reads.

## Set-up

```
make sim
make check
```

`make sim` installs the Python packages the benches import, netlists every schematic, draws the g bank and the OTA, extracts the OTA (through `signoff extract`) and joins its fingers, and runs the whole modulator at the typical corner, printing its figures. `make check` is the test command: it runs the pytest tests and then `signoff run` on every configuration in signoff/, one after another. `make crossed` runs the crossed corners (doc/crossed_corners.md), outside CI. `.ci/run` installs the tools where they are missing and runs `make check` on a fresh machine, then prints signoff/pending.

The project needs `signoff`, the sign-off command that is installed on these machines, besides ngspice, xschem, Magic and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic a block; xschem/draw/ holds the scripts that wrote them |
| layout/ | Magic Tcl scripts that draw the g bank and the OTA, with their shared procedures, and the script that joins the fingers of the OTA's extraction |
| spice/ | hand-written levels above the leaves: integrators, resonator, quantizer, top |
| benches/ | ngspice testbenches and the measurement scripts they call |
| model/ | coefficient table and the loop model (numpy, scipy) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | pytest tests of the measurement and model code; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| doc/ | datasheet, design review table, design failures, crossed corners, layout picture |
