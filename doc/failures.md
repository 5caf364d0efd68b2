# Design failures

## DAC and calibration DAC added instead of subtracting

The first DAC took the p plate from vcm to the low reference when its code bit was high. In a charge-transfer integrator the output moves by minus C/C_i times the bottom plate's step, so that added the code instead of subtracting it. The settle testbench at tt showed x1 stepping by -0.21 V where the code asked for +0.19 V. The code-high units now take the p plate up (to vrefp, or vrefpl for the calibration DAC in the input branch) and the n plate down.

## OTA output common mode ran away at reset release

In the first integrated run the OTA outputs sat 50 to 250 mV above vcm after the core reset was released, and the second integrator's inputs fell to 0.26 V, where its step slewed instead of settling. Two causes added up. The folding sinks had 5 um fingers against the 7.5 um fingers of their reference diode, so the mirror ran 11% short and the output current was unbalanced while reset held the CMFB node on ib. The CMFB half of the sinks also had 4 pF of gate on its control node against 0.13 pF sense caps, so the loop took microseconds to correct. The sinks now use the reference's finger width with one extra finger for their lower drain voltage, the CMFB controls an eighth of the sink current through a small device, and the sense and refresh caps are 0.25 pF.

## OTA bias not settled at the core's release

The same run showed the second OTA's tail mirror gate (vbp) still at 0.98 V, against 0.63 V settled, when the core reset fell 0.8 us after enable. vbp carries about 18 pF of tail and source gates and was pulled from vdd by twice ib, about 13 uA, so it took 1.6 us. Its fold nodes sat at 0 V and the integrator slewed. The vbp and vbpc diodes now take 8 and 2 times ib, which adds 0.07 mA to the first OTA and 0.045 mA to the second.

## Quantizer thresholds three times too wide for the summing node

The first whole-modulator run at tt held the right mean code but let x2 run to 1.76 V, because the upper comparators never fired. The seven comparators' 32/0.5 um input devices put about 0.5 pF on each summing node, and they compress the node by a further 28% while they evaluate, so the node carried 0.154 of y against the 0.25 that the ladder was cut for. The summer's branches are now twice as large (C_b 40 units), its trim capacitor is gone, and the ladder's taps step 11.1 mV instead of 14.3 mV. The architecture's budget of C_b over the node's total of at least 1/4 is not met (about 0.24 before the comparators' own loading); the comparator step is about 20 mV against its 2.1 mV offset sigma.

## Bubble codes from coarse time steps

With the ladder at 7 mV steps, a ramp through the summer gave bubble codes such as 1100110 at a 0.5 ns trapezoidal step, and none at 0.25 ns or with Gear integration at 0.5 ns. The regeneration of the latches was being integrated too coarsely. Every testbench that runs the comparators now uses method=gear.

## Comparators decided on a summing node that was already being reset

With the summer and ladder rescaled, the loop still ran away at tt, with q4 low for a summing-node input of 99 mV against its 22 mV threshold. The comparator clock had been sized for 0.1 pF but carries 0.9 pF of comparator clock gates and kickback cancellation caps, so it rose in 3 ns. The summing node, which the phase-2 switch resets, was back near vcm before the latches had split. lat now has a two-stage buffer (8/32 um last stage), and the summing node is reset on the delayed phase 2, which opens another nanosecond of margin.

## Comparator kickback on a floating summing node

With a fast comparator clock the loop toggled between the two outer codes at tt. The summer's bottom plates opened 0.3 ns after the comparators were clocked, so the summing node floated while seven comparators kicked it, and its common mode jumped 0.31 V against 0.11 V on the taps. The signal pair then carried far more transconductance than the reference pair, every threshold shrank towards zero, and even 0.25 FS gave the top code. ph1d now falls 2 ns after ph1, so the bottom plates hold the summing node through the decision, and the tap capacitors (0.3 pF) see about the same kick per farad as the summing node.

## Grouped unit capacitors carried one unit's mismatch

The first 20-draw run of the setting-15 resonator (res_mm at tt) spread the ring by about 0.1% fs at one sigma, several times what the capacitor areas allow. The kit's MIM symbol netlists its MF as `MF=N m=N`, but the model divides its mismatch sigma by the square root of a parameter named mult, which the symbol never sets, so an instance of 64 units had the sigma of one unit and all 64 moved together. A 12-seed check of one 64-unit instance gave 0.16% (one unit's spread) against 0.017% with mult set. The model's own figure is 0.47%·um over the square root of the area, about 0.22% for a 2.2 um unit. Every unit capacitor is now its own instance (xschem/draw/parts.py), so each bit of a bank mismatches as its units do in silicon.

## State fit bent by offsets

The same draws showed that a plain state fit, [x1, x2][n+1] = A [x1, x2][n], reads the equilibrium that amplifier and switch offsets set as a change of A. In the draw with the largest offsets (6 mV and 18 mV of equilibrium) it moved the ring from -0.02% to +0.18% fs. The fit now takes an offset term as well.
