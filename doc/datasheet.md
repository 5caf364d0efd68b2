# nepsdm datasheet

nepsdm converts an IF signal of ±0.4 V differential full scale into a 3-bit code at fs = 10 MHz on SKY130. It is a second-order discrete-time bandpass delta-sigma modulator whose noise-transfer zeros sit at the programmed centre frequency f_c = k·fs/60 (k = 0 to 15), from DC to fs/4. The band of interest is fs/128 = 78 kHz wide around f_c (OSR 64). The signal transfer function is flat, because the input is fed forward to the quantizer. The centre frequency is set by binary-weighted capacitor banks whose clocks pass through transmission gates, so no switch sits in series with a bank capacitor.

The IP has two parts:

- the analog core (the hard macro, spice/nepsdm.sp), which takes the bank codes, cal and rst and gives the comparators' thermometer code q[6:0];
- the logic (rtl/nepsdm_logic.sv, SystemVerilog on sky130_fd_sc_hd), which captures q, corrects each code through an 8-entry table into a 24-bit output word, runs the trim, and applies the user's bank codes, cal and rst to the core under a held core reset.

The user drives the logic's pins; the core's digital pins are driven by the logic.

## Pins

### Analog core

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V) |
| inp, inn | in | input, ±0.4 V differential full scale about vcm |
| vcm | reference | signal common mode, 0.9 V |
| vcmi | reference | top-plate common mode, 0.45 V |
| vrefp, vrefn | reference | DAC and ladder references, 1.3 V and 0.5 V |
| vrefpc, vrefnc | reference | reduced DAC references in calibration, 1.1 V and 0.7 V |
| vrefpl, vrefnl | reference | single-bit DAC references in calibration, 1.3 V and 0.5 V |
| clk | in | 10 MHz sampling clock; phase 1 is clk high, phase 2 is clk low |
| en | in | 1 operates, 0 powers down |
| rst | in | core reset (from the logic's core_rst) |
| cal, k[6:0] | in | calibration mode and the forced DAC thermometer code (from core_cal, core_calcode) |
| g[6:0], c[2:0], a[4:0], aneg | in | bank codes (from core_g, core_c, core_a2, core_a2neg) |
| q[6:0] | out | thermometer code, q[3] is the sign bit; to the logic's q |

The reference voltages are those of every testbench, each through 50 ohm. The ladder draws about 11 uA from vrefp. clk must run whenever en is high.

### Logic

| pin | direction | function |
|---|---|---|
| clk | in | the same 10 MHz clock as the core |
| reset | in | logic reset, asynchronous, active high; loads the ideal table |
| rst | in | 1 holds the core in reset; ignored while the trim runs |
| cal, calcode[6:0] | in | calibration mode and forced DAC code, for characterisation |
| g[6:0], c[2:0], a2[4:0], a2neg | in | bank codes of the setting (table below) |
| trim | in | a rising edge starts the trim; hold it high for at least three clk cycles |
| trim_busy, trim_done | out | the trim is running; the trim has ended since the last start |
| table_address[2:0], table_write, table_write_data[23:0] | in | table write port, synchronous to clk; writes are ignored while the trim runs |
| table_read_data[23:0] | out | the entry at table_address, registered |
| q[6:0] | in | from the core |
| core_rst, core_cal, core_calcode[6:0], core_g[6:0], core_c[2:0], core_a2[4:0], core_a2neg | out | to the core |
| code[2:0] | out | the number of ones in q, registered |
| word[23:0] | out | the table's entry for code, two's complement, registered with code |
| valid | out | code and word hold a decision of normal operation |

rst, cal, calcode, the bank codes and trim may come from another clock domain. Each passes two flip-flops, and a code caught while it changes is applied again once it is stable.

## Modes

- Normal operation. q is captured on each rising clk edge and leaves as code and word on the next. The word for a code is that code's DAC level measured by the trim, so the table corrects the DAC's level errors.
- Code change. A change of the bank codes, cal or calcode at the pins asserts core_rst on the third rising edge after it, applies the new codes to the core one edge later and holds core_rst for three more edges. The core releases on the next rising edge, at the start of phase 1, and the first valid word follows three edges after core_rst falls. A retune therefore takes about 10 cycles (1 us) from the pins to the first word (a hand run of the RTL in Icarus at 770ee3c with a change of g), and the codes never change at the core outside a held core reset. rst does the same without a code change. Neither rst nor en reaches the table.
- Power-down (en = 0). The bias is off, the phases are held low, the comparators and every integrator are held in reset and the ladder is cut from the references. The core draws 0.0086 to 0.026 uA at 85 C (pd bench, CI run at b807d45, schematic).
- Wake-up (en rising). The bias settles within 2% in 99 to 123 ns, and the clock generator holds the core in reset for 8 rising clk edges and releases it at the start of phase 1, 0.8 us after en (wake bench, CI run at b807d45).
- Calibration and trim. The banks take the DC setting, the input branch becomes a single-bit DAC on vrefpl and vrefnl driven by q[3], and the multi-bit DAC takes calcode on vrefpc and vrefnc. The loop is then a second-order single-bit modulator whose input is one DAC level, and the mean of its sign bit is minus that level. The trim measures the eight levels in this mode (Trim procedure below).
- Logic reset. The table takes the ideal levels, the core is held in reset, and the banks take the DC setting until the synchronised pins arrive. After power-up the tester's table is loaded again through the write port.

## Bank codes

Each code selects a nominal ratio: g = code/91, c = code/3, a2 = code/20 with the sign of a2neg. Every ratio-setting capacitor is built from the same 2.2 by 2.2 um MIM unit, so the ratios hold at every capacitor corner. The codes come from model/coefficients.py (doc/settings.md is its output, and a test holds this table equal to it).

| setting | f_c / fs | g[6:0] | c[2:0] | a2[4:0] | a2neg |
|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 31 | 0 |
| 1 | 1/60 | 3 | 1 | 31 | 0 |
| 2 | 2/60 | 12 | 1 | 31 | 0 |
| 3 | 3/60 | 27 | 1 | 31 | 0 |
| 4 | 4/60 | 47 | 1 | 31 | 0 |
| 5 | 5/60 | 73 | 1 | 31 | 0 |
| 6 | 6/60 | 52 | 2 | 15 | 0 |
| 7 | 7/60 | 70 | 2 | 13 | 0 |
| 8 | 8/60 | 90 | 2 | 10 | 0 |
| 9 | 9/60 | 75 | 3 | 5 | 0 |
| 10 | 10/60 | 91 | 3 | 3 | 0 |
| 11 | 11/60 | 81 | 4 | 1 | 0 |
| 12 | 12/60 | 94 | 4 | 1 | 1 |
| 13 | 13/60 | 72 | 6 | 2 | 1 |
| 14 | 14/60 | 98 | 5 | 4 | 1 |
| 15 | 15/60 | 91 | 6 | 11 | 1 |

## Timing

The comparators latch as phase 1 ends, on the falling clk edge, and q holds each decision until the next falling edge, so the logic captures it on the rising edge. The q timing testbench (benches/qtime.sp) runs the clock generator and the quantizer as schematics, with each q line on a sky130_fd_sc_hd__buf_2 input and 20 fF of routing, through 21 decisions made 4 LSB from every threshold and 1/8 LSB either side of each (`.ci/run` at 5d85998):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| q after the falling clk edge, latest (ns) | 2.51 | 3.37 | 3.53 | 2.03 |
| q after the falling clk edge, earliest (ns) | 2.14 | 2.89 | 2.78 | 1.68 |
| setup before the rising edge (ns) | 47.5 | 46.6 | 46.5 | 48.0 |
| earliest change after a rising edge (ns) | 1.47 | 52.9 | 1.97 | 1.11 |
| core reset falls after rst (rising edges) | 1 | 1 | 1 | 1 |

These figures hold for decisions at least 1/8 LSB from a threshold. A decision nearer a threshold takes longer to resolve and can come after 4.0 ns at the slow corners, so q is captured on the rising edge, as the logic does.

The changes 1.1 to 2.0 ns after a rising edge are q[3]'s alone, in phase 1 of the first cycle after the core's release: the sign latch takes the comparator's last decision in reset, which its offset sets (doc/failures.md). No DAC reads q in phase 1, and the logic uses q from the second capture after the release on. The logic's flow takes q's input delay as at most 4.0 ns after the falling edge and at least 1.0 ns after the rising edge, and the project's rows q_delay and q_hold hold those bounds at every corner for decisions at least 1/8 LSB from a threshold.

## Logic implementation

The logic goes through the stock OpenROAD flow on sky130hd (flow/, run by the flow bench) to a routed layout of 2,781 cells in 82,373 um² of core at 25% utilisation. The router leaves no DRC violation and check_antennas none. With a 5% derate on cells and nets, timed one corner at a time on the flow's parasitics from its nominal RC rules, the worst setup slack is 45.5 ns and the worst hold slack 0.131 ns at the slow corner (ss, −40 C, 1.60 V), and 45.9 and 0.107 ns at the fast one (ff, −40 C, 1.95 V). The input delays are those of q above, 20 ns (max) and 0 ns (min) on the other inputs, and 20 ns and 0 ns of output delay (`.ci/run` at 5d85998, where the flow bench took 9.8 minutes; a `signoff sim` run of it took 17 CPU-minutes on two threads).

## Output word

The table holds one 24-bit two's-complement entry for each code, the code's DAC level in units of 2^-23 of the single-bit step of calibration. The reduced references span a quarter of the single-bit DAC's, so an ideal table reads (2k − 7)/7 · 2^21 for code k, and full scale is about 2^21 = 2,097,152. The logic reset loads these ideal entries. The trim's gain and offset do not matter to the converter, because they only scale the output.

## Trim procedure

The trim measures the DAC's eight levels in calibration mode against the single-bit DAC and writes the table. Each level is run from a core reset for 2^16 cycles, and its entry is minus the sign bit q[3] averaged with the weight of the cycles left after each decision (the sum of the running sum of the bits, kept in two accumulators). That average cancels the loop's own start-up, so its error is about 2e-10 of the single-bit step, where a plain mean leaves up to 2e-5 (doc/model.md).

1. Power the part with en high and clk at 10 MHz, and pulse reset. Wait 1 us for the wake-up.
2. Apply the references of normal operation and the calibration references: vrefpc 1.1 V, vrefnc 0.7 V, vrefpl 1.3 V and vrefnl 0.5 V. Hold inp and inn at vcm.
3. Raise trim and hold it for at least three cycles. trim_busy rises within three cycles. The user's rst, cal, calcode and bank codes are ignored until the trim ends.
4. Wait for trim_done: 524,343 cycles (52.4 ms at 10 MHz) from the start in the seq testbench (RTL in Icarus, `.ci/run` at 5d85998). The logic then applies the user's codes again under a core reset.
5. Read the table: for each address 0 to 7, set table_address and read table_read_data two rising edges later. Store the eight words.
6. After every power-up or logic reset, write the eight words back: table_address, table_write_data and table_write high for one rising edge each, with trim low.

The trim's accuracy comes from the trim bench (20 fixed-seed mismatch draws of the DAC on transistors at tt, the table from the model's calibration loop): 0.0011 to 0.0052% FS of level error after the one gain and offset that fit all eight, and 0.010 to 1.07 dB of peak SNDR lost against an exact table (CI run at b807d45). The loss is over 1 dB on one draw at the DC setting alone, because the DAC's levels at the reduced references differ from those at the normal ones by −32 to +22 ppm on average (signoff/pending).

## Results

The figures come from the `.ci/run` at b807d45 in a clean clone with an empty HOME (ngspice 45 through `signoff`), except the rows of the logic and of q's timing, which come from the `.ci/run` at 5d85998. That run gave the same figures as the run at b807d45 on the 20 other rows compared. "Transistors" means the leaf cells' xschem netlists with junction areas and estimated wire loads, with the g bank and both OTAs as their extracted layouts (Magic, capacitance only). "Model" means the loop model with its parameters simulated on those netlists at the same corner. The logic's rows come from Icarus on the RTL and from OpenROAD's routed layout of it.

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
| q_delay, latest q after the falling clk edge, decisions at least 1/8 LSB from a threshold (ns) | ≤ 4.0 | 2.51 | 3.37 | 3.53 | 2.03 | schematic (qtime) | met |
| q_hold, project row (ns) | ≥ 1.0 | 1.47 | 52.9 | 1.97 | 1.11 | schematic (qtime) | met |
| logic_bench (errors) | 0 | 0 | | | | RTL in Icarus (seq) | met |
| logic_reset (unknown outputs) | 0 | 0 | | | | RTL in Icarus (seq) | met |
| flow_violations | 0 | 0 | | | | routed logic (flow) | met |
| flow_slack_slow, 5% derate (ns) | ≥ 0 | 0.131 | | | | routed logic (flow) | met |
| flow_slack_fast, 5% derate (ns) | ≥ 0 | 0.107 | | | | routed logic (flow) | met |

Rows marked pending carry their measured terms and attempts in signoff/pending. integrator_settling and resonance_high miss at the slow corners, where the integrators settle with time constants near 8 to 9 ns against 5.3 ns at tt. model_agreement misses because the quantizer decides in the loop at thresholds 0.67 to 0.74 of those that its ramp deck reads. ktc_margin misses at ff_hot, where the MIM is 0.82 of nominal. trim_sndr misses on one draw of 20 by 0.07 dB.

The OTAs' DC gains in their integrator networks are 71.4 to 76.0 dB over the corners (stab). The first OTA draws 0.62 mA and the second 0.77 mA at tt. The OTA's phase margin in the first integrator's networks with the extracted OTA and the schematic bias is 66.3 to 68.1 degrees, and the first integrator settles within 0.1% in 43.2 ns at tt with the extracted g bank at its largest code (signoff/ota.toml and signoff/bank_g.toml, CI run at b807d45).

## Curves

The curves are drawn by doc/curves.py (`make curves`) from `signoff sim` runs at tt at commit 15c6d0a, whose circuit is that of the CI run at b807d45, each title naming its run. The model's curves take the block parameters that its bench simulated on the schematic with the extracted OTA and g bank.

![output spectrum, model](spectrum.png)

The model's output spectrum at the worst setting (15) and at the DC setting, each at its peak-SNDR amplitude, 0.95 FS.

![resonance error](resonance.png)

The centre frequency's error against k·fs/60 across the 16 settings: the capacitor ratios alone, the model with the OTAs' finite gain, and the transistor resonator runs at settings 1, 8 and 15.

![integrator step](step.png)

Each integrator's step at setting 15 (settle bench, transistors), with the 0.1% band.

![wake-up](wake.png)

The wake-up from en rising (wake bench, transistors): the bias lines within 2% at 109 ns and the core's release at 800 ns.

![g bank layout](bank_g_layout.png)

![first OTA layout](ota_layout.png)

The g bank (15,886 um²) and the first OTA (20,500 um²), drawn in Magic (doc/draw_layout.py). The logic's routed layout is not drawn as a picture.
