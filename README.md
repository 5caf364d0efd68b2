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

The logic beside the core (rtl/, SystemVerilog) captures q on the rising clk edge, corrects each code through an 8-entry table into a 24-bit output word, runs the trim that writes that table, and applies the user's bank codes, cal and rst to the core under a held core reset. The table has a read and write port and a reset of its own, so a tester reads it out once and loads it after every power-up. The datasheet (doc/datasheet.md) has the pins, modes, timing and the tester's trim procedure.

The loop and its coefficients follow the reference paper's programmable resonator (K. Yamamoto, A. Chan Carusone, F. P. Dawson, "A Delta-Sigma Modulator With a Widely Programmable Center Frequency and 82-dB Peak SNDR", IEEE Journal of Solid-State Circuits, 2008, Sections II and III-B). The bank codes of the 16 settings come from `model/coefficients.py` and are listed in the datasheet (doc/datasheet.md).

## Results

The figures below come from one `.ci/run` in a clean clone with an empty HOME, on ngspice 45 through `signoff`, at commit b807d45, unless a row says otherwise. The leaf cells are their xschem netlists with junction areas and the SPICE levels' estimated wire loads. The g bank and the OTA are their extracted layouts (Magic, capacitance only) in every models configuration; both OTAs are the one drawn cell, simulated from its extraction with each device's fingers joined. The model's rows come from the loop model with its parameters simulated on those netlists at the same corner.

| row | limit | tt | ss_cold | ss_hot | ff_hot | from | status |
|---|---|---|---|---|---|---|---|
| integrator1_swing, DC setting, +0.25 FS (V) | ≤ 0.5 | 0.191 | 0.241 | 0.243 | 0.123 | transistors | met |
| integrator2_swing (V) | ≤ 0.5 | 0.061 | 0.072 | 0.071 | 0.050 | transistors | met |
| no_overload (cycles) | 0 | 0 | 0 | 0 | 0 | transistors | met |
| dc_mean_code (FS) | ≤ 0.01 | 0.00046 | 0.00049 | 0.00046 | 0.00046 | transistors | met |
| model_agreement (%) | ≤ 10 | 38.4 | 23.6 | 32.9 | 24.1 | model and transistors | pending |
| hi_setting_tone (FS) | ≤ 0.01 | 0.0011 | | | | transistors | met |
| supply_current (mA) | ≤ 1.6 | 1.522 | | | | transistors | met |
| resonance_low, setting 1 (% fs) | ≤ 0.1 | 0.0163 | 0.0139 | 0.0142 | 0.0201 | transistors | met |
| resonance_mid, setting 8 (% fs) | ≤ 0.1 | 0.0148 | 0.0276 | 0.0227 | 0.0210 | transistors | met |
| resonance_high, setting 15 (% fs) | ≤ 0.1 | 0.0507 | 0.215 | 0.175 | 0.0568 | transistors | pending |
| integrator_settling (ns) | ≤ 40 | 38.9 | 57.2 | 55.6 | 30.7 | transistors | pending |
| pm_largest_load (deg) | ≥ 60 | 92.8 | 93.8 | 96.9 | 91.4 | transistors | met |
| pm_smallest_load (deg) | ≥ 60 | 63.8 | 63.2 | 64.5 | 66.3 | transistors | met |
| pm_common_mode (deg) | ≥ 60 | 79.1 | 83.7 | 79.6 | 81.5 | transistors | met |
| wake_bias (ns) | ≤ 1000 | 109 | 120 | 123 | 99 | transistors | met |
| wake_normal (cycles) | 0 | 0 | 0 | 0 | 0 | transistors | met |
| powerdown_current at 85 C (uA), stretch | < 1 | 0.0097 | 0.0086 | 0.0086 | 0.026 | transistors | met |
| sndr_worst, after trim (dB) | ≥ 60 | 66.1 (setting 15) | 63.4 (15) | 63.3 (15) | 65.7 (12) | model | met |
| sndr_dc, stretch (dB) | ≥ 76 | 78.9 | 80.1 | 78.9 | 77.7 | model | met |
| ktc_margin, at 85 C (dB) | ≥ 10 | 10.8 | 12.8 | 12.2 | 8.59 | model | pending |
| trim_levels, 20 draws at tt (% FS) | ≤ 0.02 | 0.0011 to 0.0052 | | | | transistors and model | met |
| trim_sndr, 20 draws at tt (dB) | ≤ 1 | 0.010 to 1.07 | | | | model | pending |
| logic_bench (errors) | 0 | 0 | | | | RTL in Icarus | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | RTL in Icarus | met |
| flow_violations | 0 | 0 | | | | routed logic | met |
| flow_slack_slow, 5% derate (ns) | ≥ 0 | 0.131 | | | | routed logic | met |
| flow_slack_fast, 5% derate (ns) | ≥ 0 | 0.107 | | | | routed logic | met |

hi_setting_tone and supply_current are set at the typical corner alone. Rows marked pending carry their reasons in signoff/pending. The logic's rows come from the whole `.ci/run` at 5d85998, which gave the figures of the table above on the 20 other rows compared (the datasheet's Logic implementation has the flow's settings). integrator_settling and resonance_high have had three recorded attempts each and are met at tt and ff_hot; the work on the slow corners that the design review's E1 to E6 describe has not been done yet. The resonator rows come from testbenches whose phases are sources with the clock generator's shortest phases (ss_hot) behind 300 ohm; the clock generator itself is in the whole-modulator and wake-up runs. ktc_margin misses at ff_hot, where the MIM is 0.82 of nominal and every sampled capacitor's kT/C noise is 0.86 dB above tt's; it has had no design attempt yet, because the capacitance it asks for is what the slow corners' settling cannot afford (doc/model.md, kT/C budget).

The two OTAs' DC gains in their integrator networks are 75.1 and 75.8 dB at tt, 74.8 and 76.0 at ss_cold, 74.8 and 75.1 at ss_hot, and 73.1 and 71.4 at ff_hot (stab). The first OTA draws 0.62 mA and the second 0.77 mA at tt.

The project's own rows, from the same run (signoff/review.toml, and the bubble and calibration rows of signoff/nepsdm.toml), and the q timing rows from the `.ci/run` at 5d85998:

| row | limit | figures | status |
|---|---|---|---|
| input_switch_tau, ss_cold (ns) | ≤ 4 | 0.99 | met |
| comparator_offset, sigma of 20 draws at tt (mV) | ≤ 3 | 2.10 | met |
| resonance_mismatch, setting 15, 20 draws at tt (% fs) | ≤ 0.1 | 0.037 to 0.066 | met |
| code_change_start, tt and ss_cold (FS) | ≤ 0.002 | 0.00037, 0.00162 | met |
| code_change_codes (cycles) | 0 | 0, 0 | met |
| code_change_bubbles, tt and ss_cold (codes) | 0 | 0, 0 | met |
| resonance_mid_short, setting 8, tt and ss_cold (% fs) | ≤ 0.1 | 0.017, 0.031 | met |
| mod_bubbles (codes) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_hot 0 | met |
| mod_hi_bubbles, tt (codes) | 0 | 0 | met |
| wake_bubbles (codes) | 0 | 0 at every corner | met |
| cal_bubbles (codes) | 0 | 0 at every corner | met |
| cal_integrator1_swing (V) | ≤ 1.4 | 1.056, 1.049, 1.044, 1.050 at tt, ss_cold, ss_hot, ff_hot | met |
| cal_integrator2_swing (V) | ≤ 0.6 | 0.462, 0.478, 0.478, 0.484 | met |
| cal_q3_mean, the sequencer's weighted average (FS) | ≤ 0.1 | 0, 0, 0.026, 0 | met |
| q_delay, latest q after the falling clk edge, decisions at least 1/8 LSB from a threshold (ns) | ≤ 4.0 | 2.51, 3.37, 3.53, 2.03 at tt, ss_cold, ss_hot, ff_hot | met |
| q_hold, earliest q change after a rising clk edge (ns) | ≥ 1.0 | 1.47, 52.9, 1.97, 1.11 | met |
| q_stray, q changes outside their windows | 0 | 0 at every corner | met |

The code-change bench ends its comparison at the first decision that differs between its two starts and counts it only if their summing nodes lie more than 0.002 FS apart (doc/failures.md).

The OTA's own configuration (signoff/ota.toml) passes DRC and LVS and catches its layout fault. Its phase margin in the first integrator's networks, with the extracted OTA and the schematic bias, is 66.32 degrees at tt, 66.93 at ss_cold, 68.09 at ss_hot and 66.31 at ff_hot. The row itself stays open, because signoff measures it only once the bias cell is drawn too (signoff/pending). The g bank's configuration (signoff/bank_g.toml) passes DRC and LVS and catches its layout fault, and its settling item with the other cells as schematics reads 43.2 ns at tt, 64.9 at ss_cold, 61.3 at ss_hot and 31.1 at ff_hot. That bench still runs the g bank at its largest code (127 units), where the row now asks for the setting of largest first-integrator C_L/β; that change has not been made yet. Crossed corners are in doc/crossed_corners.md (not rerun).

## Model

The loop model (model/loop.py) runs the loop equations sample by sample, with each circuit effect as a term of its own: finite OTA gain, incomplete settling in each phase, the DAC's unit levels, the quantizer's thresholds, comparator offsets, kT/C noise of every sampled capacitor, the OTA's noise and the trim table's output words (doc/model.md). The coefficients are the netlist's capacitor ratios at each setting's codes. Every other parameter comes from block runs that the model bench (benches/model.py) makes at its corner through the corner's models and cells: each OTA's DC gain in its integrator's networks (stab), each integrator's start delay and time constant fitted to a transient step (the step deck), the thresholds from a slow ramp through the summer and the quantizer, the DAC's seven units with the corner's MIM capacitance against the nominal one, and the OTA's input noise from `.noise`. The ratios are the netlist's at every corner; kT/C takes the corner's absolute capacitance (0.82 of nominal at ff_hot, 1.21 at ss). ngspice has no periodic noise analysis, so the OTA's noise in the model is an estimate from that `.noise` run.

The model bench sweeps a coherent tone at each setting's centre frequency over 0.6 to 0.95 FS and takes each setting's peak in-band SNDR in the 78 kHz band (OSR 64), with the output words read from the trim table. The model's rows in the results table come from that bench in the CI run above. At every corner the worst setting is 12 or 15, and the DC setting reaches 77.7 to 80.1 dB.

The ideal loop with the landed coefficient table gives about 65 dB at settings 12 and 15, so the 60 dB row has about 5 dB for every loss. Where it goes, with the terms switched on one at a time at 0.8 FS on each corner's block parameters (the model's in-band error averaged over four tone phases of 65,536 samples, hand runs of `mean_sndr` in benches/model.py on the block outputs of the `signoff sim` model runs made while building it):

| term | tt, setting 12 | tt, setting 15 | ss_cold, setting 15 | ss_hot, setting 15 | ff_hot, setting 12 | ff_hot, setting 15 |
|---|---|---|---|---|---|---|
| ideal loop (dB) | 65.30 | 65.06 | 65.06 | 65.06 | 65.30 | 65.06 |
| finite gain | −1.47 | −0.44 | −0.33 | −0.58 | −1.40 | +0.02 |
| settling | −1.03 | −0.33 | −1.11 | −0.79 | −0.73 | +0.28 |
| measured thresholds | +2.33 | +2.72 | +3.37 | +3.37 | +1.46 | +1.27 |
| comparator offsets, one seeded draw | +0.31 | −0.42 | −0.41 | −0.44 | −0.08 | −0.44 |
| kT/C at the corner's temperature | −0.73 | −0.19 | +0.15 | −0.37 | −0.69 | −0.36 |
| OTA noise estimate | −0.83 | +0.04 | +0.08 | +0.02 | −0.91 | +0.05 |
| DAC units and trim | −0.51 | −0.10 | +0.62 | +0.30 | −0.13 | −0.11 |
| every term | +0.50 | +0.64 | −0.12 | +0.38 | +0.23 | +0.60 |

At the corners the DAC's units match a kit unit within 0.01%, so the DAC row, and every figure under about 0.5 dB, shows the spread of the estimate itself rather than a cost. Finite gain and settling cost up to 1.5 and 1.1 dB, most at setting 12, where the NTF's zeros sit deepest in the band, and at ss_cold. The thresholds that the quantizer's ramp measures lie at 0.70 to 0.84 of their nominal places, which raises the quantizer's gain and gives back 1.3 to 3.4 dB. That gain is what the circuit shows on a slow ramp, and the whole-modulator runs decide differently again (model agreement below), so we do not count on it as margin. Those hand runs took kT/C at the kit's nominal MIM at every corner and the plain-mean trim table; the model now takes the corner's MIM (0.82 of nominal at ff_hot, 1.21 at ss, 0.86 dB more kT/C power at ff_hot) and the weighted trim average, and the results table's model rows come from that.

The model's agreement with the transistors is taken in the mod bench. It runs the same block simulations beside the whole-modulator run, at the same corner, and drives the model noiseless, with the corner's gains, settling, DAC units and thresholds, from the same reset and with the same input. That input carries a seeded dither of 4e-4 FS rms per cycle (about the circuit's own input-referred kT/C noise with the OTA's share), stepped at each rising clk edge, because without it the DC setting locks into a periodic pattern whose 300-cycle RMS follows any change of the integration method. In the CI run above the first integrator's RMS over 300 cycles differs by 24 to 38% between the two (results table), against the 53 to 68% of the ideal loop in the CI run at 98979b4.

Compared cycle by cycle, the two runs agree to about 2% in x1 and x2 until the first decision that differs (cycle 8 at ff_hot, cycle 3 at ss_hot). The cause is the quantizer (doc/failures.md, quantizer thresholds): at tt one threshold per comparator separates every decision of the transistor run, at 0.67 to 0.74 of the thresholds that the ramp deck reads, and the same deck driven with the loop's own sequence of y decides like the loop only when x1 and x2 reach the summer through about 10 kohm rather than the deck's 100 ohm, because the latches' kick reaches them through the summer and the OTAs do not hold them as stiffly. Three attempts were recorded against the CI run's transistor runs, offline: the extracted g bank's plain capacitors in the ratios (6 dB lost at setting 15, not kept), C_i1's 54 fF fringe counted (42.0, 36.1, 44.0 and 28.3%, worse, not kept) and ramp thresholds read with 10 kohm on x1 and x2 (20.0, 56.9, 24.0 and 0.2%, with a resistor standing in for the OTAs, not kept). The deck that would remove the cause drives x1 and x2 from the integrators' own OTAs, with the clock generator's latch clock; it costs about a whole-loop cycle per ramp step and is not built, so model_agreement stays pending.

## Trim and calibration

The trim bench (benches/trim.py) runs one fixed-seed mismatch draw of the kit's capacitors at a time. Its deck holds the bias, the first integrator with its input branch, DAC and g bank, and the c bank as x1's load, with phases from sources behind 300 ohm. It reads each DAC level as the charge that moves into the virtual grounds in phase 2, first at the normal references with q driven by sources, then in calibration mode at the reduced references with each calcode and q[3] held at each value, which gives the single-bit step from the same phases. The model's calibration loop (model/calibration.py, a second-order single-bit loop at the DC setting, 2^16 cycles a code) then writes the table. The search weights each sign bit by the cycles left after it (the sum of the running sum of the bits), as the sequencer in rtl/ does, which leaves x2[N]/(c·N(N + 1)/2) of error, about 2e-10 of the single-bit step, where the plain mean leaves x1[N]/N, up to 2e-5 (doc/model.md). level_err_pct_fs is the largest error of the normal-mode levels against the table after the one gain and offset that fit all eight. sndr_loss_db reads each model run's codes twice, as the levels the DAC fed back and as the table's words, and takes the largest loss of peak SNDR over the 16 settings. Both readings come from the same runs, so the figure holds the table's error alone and not the scatter of the model's SNDR from run to run, which was 1 to 2 dB a setting. The loop carries the kT/C of its capacitors at the corner's temperature: a noiseless loop reaches 84 dB at the DC setting, where a table error of 50 ppm costs 2 dB that no converter with this noise shows. The loss is at the DC setting alone; at every other setting it is under 0.1 dB. What limits the table is the difference between the DAC's levels at the reduced and at the normal references, −32 to +22 ppm FS on average over the draws and 10 to 43 ppm rms from draw to draw (doc/failures.md, trim table). In the CI run above every draw's level error after trim is 0.0011 to 0.0052% FS, against 0.0032 to 0.019% before it, and the SNDR loss is 0.010 to 1.07 dB, over 1 dB on draw 19 alone (signoff/pending). In the CI run at dc550e9, with the plain mean and a noiseless loop, the loss reached 2.51 dB.

The calibration run (benches/cal_run.sp) runs the whole modulator in calibration mode at the DC setting, with calcode 0000000 for 12 cycles from the wake-up release and, after three cycles of rst across the change, 1111111 for 12 cycles. The sequencer's weighted average of q[3] over each is compared with the model's single-bit loop from the same first decision; two bounded loops' averages differ by at most their second states' difference over c·N(N + 1)/2, about 0.05 at 12 cycles, where their plain means differ by up to 2.5/N (0.167 at ss_hot in a `signoff sim` run of this deck). With the single-bit DAC on vrefpl and vrefnl (1.3 and 0.5 V) each decision steps x1 by 0.86 V differential, so the first integrator swings to about 1.05 to 1.25 V, beyond the ±0.5 V of normal operation. The mean of the sign bit depends only on the charge balance at the first integrator while the loop is bounded, so the row bounds it at 1.4 V. A copy with q[3] crossed at the input branch (run by hand at tt on an earlier trapezoidal version of the deck) read q[3] means of −1 and +1, x1 at 1.75 V and a q[3] error of 1.25, which fails every calibration row. In the CI run above the weighted averages lie within 0.026 of the model's at every corner.

## Whole-loop integration

Every deck that runs the comparators in a loop (mod, mod_hi, code_change, wake and the calibration run) counts the thermometer codes with a one above a zero and prints the count, and a row of the project's own holds it at zero wherever the deck runs (mod_bubbles, mod_hi_bubbles, wake_bubbles and cal_bubbles in signoff/nepsdm.toml, code_change_bubbles in signoff/review.toml). The trapezoidal rule, which these decks used at steps of up to 2 ns, integrates the latches' regeneration wrongly at ss_cold. We chose the integration by that count, with `signoff sim` runs at ss_cold on the circuit of the CI run below (doc/failures.md has the full table):

| deck at ss_cold | trapezoidal 2 ns | trapezoidal 1 ns | trapezoidal 0.5 ns | Gear 2 ns |
|---|---|---|---|---|
| mod, 300 cycles | 10 (CI run at 98979b4) | 12 | 8 | 0 (CI run below) |
| code_change, 9 decisions | | | 2 | 0 |
| wake, 22 decisions | | | 1 | 0 |

In code_change, Gear at 2 ns gave the same nine codes as trapezoidal steps of 0.1 ns and Gear at 0.25 ns, with the summing node within 0.2 mV. Every loop deck now runs Gear with steps of at most 2 ns and KLU. The resonator decks keep the trapezoidal rule, because Gear moves a ring ten times as far at equal steps, and they take `.option trtol=14 chgtol=1e-13`: over the 200 cycles of setting 15 that took 20% fewer Newton iterations at tt (107,861 against 135,434) and moved the ring by 0.00006% fs there, and at ss_cold it reads 0.2147% fs against 0.214% before (`signoff sim` while choosing the settings).

The other figures of the loop decks hold against the CI run at 98979b4 (trapezoidal 2 ns). Over 300 cycles at the DC setting the swings of x1 are now 0.191, 0.241, 0.243 and 0.123 V at tt, ss_cold, ss_hot and ff_hot, against 0.241, 0.357, 0.246 and 0.121 V, with no overload and the mean code within 0.0005 FS of the input (it was within 0.0014 FS). The highest setting's tone reads 0.0011 FS against 0.0003 FS, and the supply 1.522 mA in both. wake_bias moved by at most 4.4 ns and code_change_start by 0.0001 FS. The runs at tt and the DC setting differ from cycle 0 on, as the review found they would with any change of integration, so the swing at tt moves more than the integration's accuracy. The cost of this choice is in Simulation cost below.

## Layout

The g bank (layout/bank_g.tcl) is a 24 by 18 array of 2.2 um MIM units, the inner 22 by 16 in use and a ring of dummies outside. Each column holds one bit, p and n columns alternate, and a column and its mirror image about the centre hold the same bit, so each bit's units centre on the array. Each unit's top plate reaches its bit on a metal 4 track midway between a p and an n bottom plate, so the track's coupling cancels in the differential charge. The gating transistors sit in two rows below the array, each top-plate track beside its own switches. A bit that is off has a floating top plate that follows its bottom plate, so vss shields run between the bits' top-plate buses and between the columns, and the virtual grounds lie apart in the gate rows. They keep the coupling of any off bit into a selected bit or a virtual ground balanced between the sides within 0.43 fF, where 5.5 fF had moved the ring at setting 15 by 0.05% fs (doc/failures.md). The cell is 15,886 um², with 1,356 fF of extracted wiring. A drawn unit carries about 0.59 fF more between its plates than the model's area gives, so the schematic C_i1 in the input branch carries the same as an estimate (54 fF a side). Drawing C_i1 into this array confirmed that figure within 0.1 fF, but its output wiring slowed the first integrator's step by 2 to 4.7 ns, so that drawing was not kept.

![g bank layout](doc/bank_g_layout.png)

The first OTA (layout/ota.tcl) is drawn in eight rows, mirrored about its centre line: the pMOS sources and tail, the output cascodes, the input pair, the input cascodes with the fold devices, the sinks, the bias, the CMFB switches and logic, and the CMFB capacitors. The input pair is interdigitated ABBA in four groups of 14 fingers. The fold, pair-drain and output nets take the tracks nearest their devices, and each p and n pair shares one track, so the two sides carry 64.9 and 65.8 fF on the fold nodes and 74.5 and 75.0 fF on the outputs (Magic's extraction through `signoff extract`, while drawing). The cell is 20,500 um² (136 by 151 um), with 2,059 fF of extracted wiring (the CI run above).

![first OTA layout](doc/ota_layout.png)

## Simulation cost

Wall time of one run of each bench in the `.ci/run` above, read from its run folder's file times (for the whole-loop runs ngspice's own analysis time agrees within 0.5 min), with eight or more runs sharing the machine's 8 cores; no bench was timed alone.

| bench | configuration | runs in CI | time of one run |
|---|---|---|---|
| mod, Gear 2 ns | nepsdm | 4 | 69.8 to 80.8 min |
| mod_hi, Gear 2 ns | nepsdm | 1 | 73.8 min |
| res_lo, res_mid, res_hi | nepsdm | 12 | 8.1 to 20.5 min |
| settle | nepsdm | 4 | 2.7 to 3.1 min |
| wake, Gear 2 ns | nepsdm | 4 | 5.5 to 6.1 min |
| model | nepsdm | 4 | 4.5 to 5.0 min, two ngspice runs at a time |
| trim | nepsdm | 20 | 1.6 to 2.5 min |
| cal_run, Gear 2 ns, 12 cycles a calcode | nepsdm | 4 | 7.5 to 8.3 min |
| the model fault (build and four model runs) | nepsdm | 1 | 4.6 min (286 s in the faults check) |
| code_change, Gear 2 ns | review | 2 | 8.0 to 8.4 min |
| int1_settle | bank_g | 4 | 8.6 to 9.1 min |
| qtime | nepsdm | 4 | 2.1 to 2.3 min (run at 5d85998) |
| seq, Icarus | nepsdm | 1 | 0.6 min (run at 5d85998) |
| flow, OpenROAD on two threads | nepsdm | 1 | 9.8 min, 17 CPU-minutes in a `signoff sim` run (run at 5d85998) |
| the logic fault (one seq run) | nepsdm | 1 | under 1 min (run at 5d85998) |

The whole `.ci/run` at 5d85998, which added the logic's testbench, its flow and the q timing testbench, exited 0 after 122.4 minutes of wall time and 910 CPU-minutes (54,610 s of user time), in a clean clone with an empty HOME, so it missed the 120-minute bound. Every bench that it shares with the run at b807d45 took 35 to 50% longer there: the whole-modulator runs 96.7 to 112.7 minutes against 69.8 to 80.8, mod_hi 102.3 against 73.8, settle 4.0 to 4.2 against 2.7 to 3.1, wake 8.3 to 9.0 against 5.5 to 6.1 and the model 6.1 to 7.0 against 4.5 to 5.0. The settle bench alone at tt on the idle machine afterwards took 3.95 minutes (235 s of CPU), more than it took in the CI run at b807d45 with eight runs sharing the cores, so the machine ran slower per core than in the earlier runs. The three new benches cost about 30 CPU-minutes of the 910, about 4 minutes of wall time on 8 cores. The slowest whole-modulator run (ss_cold) ended 5.3 minutes inside its 118-minute allowance.

The whole `.ci/run` at b807d45 took 89.6 minutes of wall time and 669 CPU-minutes (40,160 s of user time of every process it started, from `/usr/bin/time`), in a clean clone with an empty HOME. The models configuration starts first, with the short configurations one after another beside it; its spec runs took 84 minutes and its model fault, which sndr_worst caught, 4.8 minutes after them. The slowest whole-modulator run (ss_cold) set the time: 80.8 minutes from the start. A second whole `.ci/run` at 9a43345, after a change that only joined two readers of the model's block outputs, gave the same figures in 96.3 minutes of wall time and 719 CPU-minutes. The run at dc550e9, with the short configurations first, the 24-cycle calibration run and the same model fault, took 133 minutes and 878 CPU-minutes; its whole-modulator runs took 86 to 101 minutes each with more runs sharing the cores.

The whole-loop decks on Gear at 2 ns take 1.6 to 1.7 times their trapezoidal time (each 300-cycle run about 80 CPU-minutes against 44 to 52 minutes), because Gear's truncation error places more points on the same edges. With the model, trim and calibration benches added, the run set is now about 670 CPU-minutes, so CI can land only on 8 cores, with about 30 minutes to spare there. The clock generator's 98 devices that never switch after the release (design review E6) are the next cut, and they are not taken out yet.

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

Every transient deck uses KLU. The whole-loop decks use Gear at 2 ns, the resonator, step, trim and other decks the trapezoidal rule.

## Set-up

```
make sim
make check
```

`make sim` installs the Python packages the benches import, netlists every schematic, draws the g bank and the OTA, extracts the OTA (through `signoff extract`) and joins its fingers, and runs the whole modulator at the typical corner, printing its figures. `make check` is the test command: it runs the pytest tests and then `signoff run` on every configuration in signoff/: the models configuration (nepsdm) starts first, the short ones run one after another beside it, and its report is printed when it ends. `make crossed` runs the crossed corners (doc/crossed_corners.md) and `make curves` draws the datasheet's curves from typical-corner runs, both outside CI. `make lint` runs Verilator's lint on the logic, and `make check` runs it first. `.ci/run` installs the tools where they are missing and runs `make check` on a fresh machine, then prints signoff/pending.

`signoff` runs ngspice with a .spiceinit of its own, which it writes to build/signoff/CONFIG/spice/ (`ngbehavior=hsa` among others). A deck rerun by hand from a run folder under build/signoff/CONFIG/spec/ gives the run's figures only with `SPICE_USERINIT_DIR` set to that folder; without it the step deck at tt read 1.6 ns off (doc/failures.md).

The project needs `signoff`, the sign-off command that is installed on these machines, besides ngspice, xschem, Magic, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic a block; xschem/draw/ holds the scripts that wrote them |
| layout/ | Magic Tcl scripts that draw the g bank and the OTA, with their shared procedures, and the script that joins the fingers of the OTA's extraction |
| spice/ | hand-written levels above the leaves: integrators, resonator, quantizer, top |
| benches/ | ngspice testbenches and the measurement scripts they call; the logic's testbench (seq_tb.sv, core_model.sv) and its runner |
| rtl/ | the logic in SystemVerilog: q encoder, correction table, trim sequencer and the top that applies the core's codes |
| flow/ | the logic's OpenROAD flow configuration and timing constraints |
| model/ | coefficient table and the loop model (numpy, scipy) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | pytest tests of the measurement and model code; tests/cases/ holds their inputs, tests/faults/ the planted faults |
| doc/ | datasheet, design review table, design failures, crossed corners, the curves and layout pictures with the scripts that draw them |
