# nepsdm datasheet

nepsdm converts an IF signal of ±0.4 V differential full scale into a 3-bit thermometer code at fs = 10 MHz. The noise-transfer zeros sit at the programmed centre frequency f_c = k fs/60 (k = 0 to 15), and the band of interest is fs/128 = 78 kHz wide around it. The signal transfer function is flat because the input is fed forward to the quantizer.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V) |
| inp, inn | in | input, ±0.4 V differential full scale about vcm |
| vcm | reference | signal common mode, 0.9 V |
| vcmi | reference | top-plate common mode, 0.45 V |
| vrefp, vrefn | reference | DAC and ladder references, 1.3 V and 0.5 V |
| vrefpc, vrefnc | reference | reduced DAC references in calibration (the testbenches use 1.1 V and 0.7 V) |
| vrefpl, vrefnl | reference | single-bit DAC references in calibration (1.3 V and 0.5 V in the testbenches) |
| clk | in | 10 MHz sampling clock; phase 1 is clk high, phase 2 is clk low |
| en | in | 1 operates, 0 powers down |
| rst | in | 1 resets the core; codes and cal change only while it is high |
| cal | in | calibration mode |
| calcode[6:0] | in | forced DAC thermometer code in calibration (k0 to k6 in the netlist) |
| g[6:0], c[2:0], a2[4:0], a2neg | in | bank codes, listed for each setting in doc/settings.md |
| q[6:0] | out | thermometer code, q[3] is the sign bit |

The g bank has seven bits. The architecture allowed seven or eight, and seven place every setting within 0.0005 fs of k fs/60 (doc/settings.md), so there is no g[7].

## Timing

The comparators are clocked as phase 1 ends, and the summer's bottom plates stay on the integrators until ph1d falls, about 2 ns after ph1 (clock generator testbench at tt), so the decision is made on a held summing node. q[6:0] then holds until the next falling clk edge, so the logic captures it on the rising edge of clk. In a debugging run of the whole modulator at tt (schematic), q changed about 2.2 ns after the falling clk edge. That run used an earlier clock generator whose ph1d fell 0.65 ns after ph1, so the figure is an estimate for the present circuit. It gives q a setup time of about 47 ns and a hold time of about 52 ns about the rising edge at 10 MHz. q's timing has not been measured by a sign-off testbench, nor at the slow corners.

After en rises, the core is held in reset for 8 rising clk edges and released at the start of phase 1. With en rising just after a rising edge, the release comes 0.8 us after en. rst asserts the core reset at once and releases it at the next rising clk edge.

## Bank codes

The codes of the 16 settings are in doc/settings.md, written by model/coefficients.py. Each code selects a nominal ratio: g = code/91, c = code/3, a2 = code/20 with the sign of a2neg. Every ratio-setting capacitor is built from the same 2.2 by 2.2 um MIM unit, so the ratios hold at every capacitor corner.

## Results

The measured figures, with the run that made each, are in the results table of the README. The transistor figures come from the schematic netlists, with the extracted layouts of the g bank and of the OTA (both OTAs are the one drawn cell) wherever the models configurations simulate them. The peak SNDR, the kT/C margin and the trim's SNDR loss come from the loop model (doc/model.md), whose parameters are simulated on the same netlists at each corner. Supply currents are taken from vdd alone; the references and the input come from the testbench (50 ohm references, 100 ohm input sources), and the ladder draws about 11 uA from vrefp.

## Calibration

Calibration mode is built into the circuit (the input branch becomes a single-bit DAC on vrefpl and vrefnl driven by q[3], the multi-bit DAC takes calcode on vrefpc and vrefnc, and the feed-forward samples vcm). The whole modulator runs it on transistors at every corner with both end calcodes, and the trim bench measures the eight DAC levels on transistors over 20 mismatch draws and writes the table with the model's calibration loop (README, Trim and calibration). With the single-bit DAC on 1.3 V and 0.5 V the first integrator swings to about 1.05 to 1.25 V differential in calibration, beyond its ±0.5 V in normal operation. The sequencer that runs the trim is not built yet, so no tester procedure is given here.
