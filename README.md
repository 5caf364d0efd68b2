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

The figures below come from one `.ci/run` in a clean clone with an empty HOME, on ngspice 45 through `signoff`, at commit 98979b4. It ran alone on this machine's 8 cores and took 69 minutes. The leaf cells are their xschem netlists with junction areas and the SPICE levels' estimated wire loads. The g bank and the OTA are their extracted layouts (Magic, capacitance only) in every models configuration; both OTAs are the one drawn cell, simulated from its extraction with each device's fingers joined. Nothing comes from the model yet. Against the run at 0a22588, of the benches only the step deck changed (steps of up to 1 ns in place of 0.2 ns), which moved the settling times by at most 0.2 ns; every other figure is the same to the digits shown.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| integrator1_swing, DC setting, +0.25 FS (V) | ≤ 0.5 | 0.241 | 0.357 | 0.246 | 0.121 | met |
| integrator2_swing (V) | ≤ 0.5 | 0.071 | 0.109 | 0.074 | 0.045 | met |
| no_overload (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| dc_mean_code (FS) | ≤ 0.01 | 0.00048 | 0.0014 | 0.0014 | 0.00048 | met |
| model_agreement (%) | ≤ 10 | 53.0 | 67.9 | 62.7 | 21.5 | pending |
| hi_setting_tone (FS) | ≤ 0.01 | 0.00029 | | | | met |
| supply_current (mA) | ≤ 1.6 | 1.522 | | | | met |
| resonance_low, setting 1 (% fs) | ≤ 0.1 | 0.0163 | 0.0139 | 0.0141 | 0.0200 | met |
| resonance_mid, setting 8 (% fs) | ≤ 0.1 | 0.0148 | 0.0276 | 0.0226 | 0.0209 | met |
| resonance_high, setting 15 (% fs) | ≤ 0.1 | 0.0508 | 0.214 | 0.175 | 0.0569 | pending |
| integrator_settling (ns) | ≤ 40 | 38.9 | 57.2 | 55.6 | 30.7 | pending |
| pm_largest_load (deg) | ≥ 60 | 92.8 | 93.8 | 96.9 | 91.4 | met |
| pm_smallest_load (deg) | ≥ 60 | 63.8 | 63.2 | 64.5 | 66.3 | met |
| pm_common_mode (deg) | ≥ 60 | 79.1 | 83.7 | 79.6 | 81.5 | met |
| wake_bias (ns) | ≤ 1000 | 113 | 121 | 124 | 101 | met |
| wake_normal (cycles) | 0 | 0 | 0 | 0 | 0 | met |
| powerdown_current at 85 C (uA), stretch | < 1 | 0.021 | 0.017 | 0.017 | 0.033 | met |

hi_setting_tone and supply_current are set at the typical corner alone. Rows marked pending carry their reasons in signoff/pending, and the model, trim, logic and flow rows have no bench yet. integrator_settling and resonance_high have had three recorded attempts each and are met at tt and ff_hot. At the slow corners the high resistors and capacitors alone make the OTAs' loops 27% slower than at tt, and meeting 40 ns there would need about 1.5 times the OTAs' gm within a supply row that they already take 1.39 of 1.6 mA of, so both stay unmet there with the figures above. The resonator rows come from testbenches whose phases are sources with the clock generator's shortest phases (ss_hot) behind 300 ohm; the clock generator itself is in the whole-modulator and wake-up runs.

The two OTAs' DC gains in their integrator networks are 75.1 and 75.8 dB at tt, 74.8 and 76.0 at ss_cold, 74.8 and 75.1 at ss_hot, and 73.1 and 71.4 at ff_hot (stab). With the outputs 0.25 V apart a side the gains at ff_hot are 70.2 and 66.4 dB, the second short of the plan's 70 dB because it runs at 1.24 times the first's bias. The first OTA draws 0.62 mA and the second 0.77 mA at tt.

The project's own rows (signoff/review.toml), from the same run:

| row | limit | figures | status |
|---|---|---|---|
| input_switch_tau, ss_cold (ns) | ≤ 4 | 0.99 | met |
| comparator_offset, sigma of 20 draws at tt (mV) | ≤ 3 | 2.10 | met |
| resonance_mismatch, setting 15, 20 draws at tt (% fs) | ≤ 0.1 | 0.037 to 0.066 | met |
| code_change_start, tt and ss_cold (FS) | ≤ 0.002 | 0.00037, 0.00154 | met |
| code_change_codes (cycles) | 0 | 0, 0 | met |
| resonance_mid_short, setting 8, tt and ss_cold (% fs) | ≤ 0.1 | 0.017, 0.031 | met |

The 20 mismatch draws of the ring at setting 15 spread by 0.006% fs at one sigma about 0.051% fs. The code-change bench ends its comparison at the first decision that differs between its two starts and counts it only if their summing nodes lie more than 0.002 FS apart (doc/failures.md).

The OTA's own configuration (signoff/ota.toml) passes DRC and LVS and catches its layout fault. Its phase margin in the first integrator's networks, with the extracted OTA and the schematic bias, is 66.32 degrees at tt, 66.93 at ss_cold, 68.09 at ss_hot and 66.31 at ff_hot. The row itself stays open, because signoff measures it only once the bias cell is drawn too (signoff/pending). The g bank's configuration (signoff/bank_g.toml) passes DRC and LVS and catches its layout fault, and its settling item with the other cells as schematics reads 43.2 ns at tt, 64.9 at ss_cold, 61.3 at ss_hot and 31.1 at ff_hot. Crossed corners are in doc/crossed_corners.md.

## Layout

The g bank (layout/bank_g.tcl) is a 24 by 18 array of 2.2 um MIM units, the inner 22 by 16 in use and a ring of dummies outside. Each column holds one bit, p and n columns alternate, and a column and its mirror image about the centre hold the same bit, so each bit's units centre on the array. Each unit's top plate reaches its bit on a metal 4 track midway between a p and an n bottom plate, so the track's coupling cancels in the differential charge. The gating transistors sit in two rows below the array, each top-plate track beside its own switches. A bit that is off has a floating top plate that follows its bottom plate, so vss shields run between the bits' top-plate buses and between the columns, and the virtual grounds lie apart in the gate rows. They keep the coupling of any off bit into a selected bit or a virtual ground balanced between the sides within 0.43 fF, where 5.5 fF had moved the ring at setting 15 by 0.05% fs (doc/failures.md). The cell is 15,886 um², with 1,356 fF of extracted wiring. A drawn unit carries about 0.59 fF more between its plates than the model's area gives, so the schematic C_i1 in the input branch carries the same as an estimate (54 fF a side). Drawing C_i1 into this array confirmed that figure within 0.1 fF, but its output wiring slowed the first integrator's step by 2 to 4.7 ns, so that drawing was not kept.

![g bank layout](doc/bank_g_layout.png)

The first OTA (layout/ota.tcl) is drawn in eight rows, mirrored about its centre line: the pMOS sources and tail, the output cascodes, the input pair, the input cascodes with the fold devices, the sinks, the bias, the CMFB switches and logic, and the CMFB capacitors. The input pair is interdigitated ABBA in four groups of 14 fingers. The fold, pair-drain and output nets take the tracks nearest their devices, and each p and n pair shares one track, so the two sides carry 64.9 and 65.8 fF on the fold nodes and 74.5 and 75.0 fF on the outputs (Magic's extraction through `signoff extract`, while drawing). The cell is 20,500 um² (136 by 151 um), with 2,059 fF of extracted wiring (the CI run above).

![first OTA layout](doc/ota_layout.png)

## Simulation cost

Wall time of one run of each bench in the `.ci/run` above (ngspice's analysis time where the deck prints it, else the run's wall time), with eight runs sharing the machine's 8 cores. A run that shares fewer cores takes less; no bench was timed alone on an idle machine.

| bench | configuration | runs in CI | time of one run |
|---|---|---|---|
| mod | nepsdm | 4 | 44.0 to 52.1 min |
| mod_hi | nepsdm | 1 | 47.0 min |
| pd | nepsdm | 4 | 34 to 37 s |
| res_hi | nepsdm | 4 | 12.7 to 14.0 min |
| res_lo | nepsdm | 4 | 12.6 to 13.8 min |
| res_mid | nepsdm | 4 | 12.6 to 14.0 min |
| settle | nepsdm | 4 | 3.2 to 3.6 min |
| stab | nepsdm | 4 | 10 to 22 s |
| wake | nepsdm | 4 | 4.2 to 4.8 min |
| cmp_offset | review | 20 | 5 s |
| code_change | review | 2 | 3.5 min |
| res_mm | review | 20 | 1.4 min |
| res_short8 | review | 2 | 1.3 min |
| switch | review | 1 | 27 s |
| int1_settle | bank_g | 4 | 2.7 to 3.0 min |
| ota_stab | ota | 4 | 0.9 to 1.8 min |

The whole `.ci/run` took 69 minutes of wall time and 488 CPU-minutes (user time of every process it started, from `/usr/bin/time`), against 76 and 513 at 0a22588. That is still far over the 200 CPU-minutes that would let it land on a 2-core machine within CI's 120 minutes; there it would take about four hours. The cost is not closed, and by the analysis below the benches alone cannot close it.

Where the time goes (hand runs of 40 cycles of the whole modulator at tt while trimming the benches, on the circuit of 0a22588 with the extracted g bank and OTA and the other cells as schematics, two to four runs sharing the cores):

- One cycle takes about 174 accepted time points. About 130 of them fall in the 7 ns after each of the two clock edges, where the clock generator's gates, the comparators, the DAC and the sampling switches change one after another at steps of 0.05 to 0.13 ns; the rest are the 2 ns step cap through the quiet parts of the phases.
- Each point takes 4.4 Newton iterations, counting the 22% of points that the truncation error rejects.
- Each iteration evaluates 1,034 MOSFETs (comparators 245, clock generator 164, DAC 152, the two OTAs 132, summer 114, g bank 92, input branch 63, c bank 53, bias 14, ladder 5) in about 8 ms, three quarters of it in loading the devices into the matrix.
- That is about 8 s a cycle. The specification asks for 300 cycles at four corners and again at the highest setting at tt: five runs of about 40 minutes of one core each, about 200 CPU-minutes before any other bench, and each of them over twice the 20 minutes that one bench can take if CI is to land on 2 cores. The twelve 200-cycle resonator runs add about 160 more.
- Meeting the budget would need far fewer transistors or far fewer events a cycle, which is another circuit, or a simulator on more than one thread, which the benches do not use.

Three rounds of cuts, with what each kept:

1. First circuit: every deck saves only what its script reads (a whole-modulator run from 3.6 to 0.83 GB) and steps up to 2 ns in place of 1 ns; the resonator decks take their phases from sources with the clock generator's shortest phases (ss_hot) behind 300 ohm, which halved them, because the generator's 164 transistors and the inner edges of its delay chains were 45% of their time; the DAC's per-unit phase gating moved onto its four shared rail switches (210 to 152 transistors).
2. Previous work: the resonator decks at a relative tolerance of 2e-3 took 14% fewer time points and moved the setting-15 ring by 0.00002% fs (kept). The whole-modulator decks at 2e-3 with 4 ns steps took 40% fewer points but broke setting 15 and the DC setting at ss_cold in CI (reverted, doc/failures.md). The step deck went to a relative tolerance of 3e-4, which doubled its time, because at the default the step's 0.1% band lay under the simulator's tolerance. Slower phase edges (0.5 against 0.2 ns) in the resonator decks took 12% more points, not fewer.
3. This work, each checked with `signoff sim` at tt and at a slow corner unless noted, with the extracted g bank and OTA and the other cells as schematics:
   - The step deck (settle and int1_settle) steps up to 1 ns in place of 0.2 ns: 59% fewer time points, and both benches take about half their time. The settling times moved at tt from 38.99 and 38.42 to 38.91 and 38.35 ns, at ss_hot from 55.76 and 53.35 to 55.62 and 53.28 ns, int1_settle at tt from 43.35 to 43.19 ns; the steps moved by 6 uV at tt and by 57 uV (0.03%) at ss_hot. Kept.
   - The 200-cycle resonator decks at 5 ns steps took 14% fewer points and moved the rings at tt by at most 0.004% fs, but in CI (947df02) setting 15 read 0.193% fs at ss_cold against 0.214% at 2 ns, where 1 ns and 0.5 ns give 0.218 and 0.219% (hand runs with the sign-off's settings). Reverted (doc/failures.md).
   - Device bypass took 15% less time on the whole modulator over 40 cycles (hand runs) but moved the setting-15 ring at tt by 0.2% fs (a hand run with the sign-off's settings). Not used (doc/failures.md).
   - The whole-modulator deck at 5 ns steps took 13% fewer accepted points but only 6% fewer iterations and 2% less time over 40 cycles (hand runs at the DC setting and at setting 15). Not kept.
   - A Newton iteration limit of 40 in place of 10 per time point gave the same run to the point: every rejected point is a truncation-error rejection.

Every transient deck uses the trapezoidal rule and KLU. The configurations run one after another, each spreading its benches over every core.

## Set-up

```
make sim
make check
```

`make sim` installs the Python packages the benches import, netlists every schematic, draws the g bank and the OTA, extracts the OTA (through `signoff extract`) and joins its fingers, and runs the whole modulator at the typical corner, printing its figures. `make check` is the test command: it runs the pytest tests and then `signoff run` on every configuration in signoff/, one after another. `make crossed` runs the crossed corners (doc/crossed_corners.md), outside CI. `.ci/run` installs the tools where they are missing and runs `make check` on a fresh machine, then prints signoff/pending.

`signoff` runs ngspice with a .spiceinit of its own, which it writes to build/signoff/CONFIG/spice/ (`ngbehavior=hsa` among others). A deck rerun by hand from a run folder under build/signoff/CONFIG/spec/ gives the run's figures only with `SPICE_USERINIT_DIR` set to that folder; without it the step deck at tt read 1.6 ns off (doc/failures.md).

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
