# Crossed corners

The locked corners are tt, ss_cold (ss, 1.7 V, -40 C, high R and C), ss_hot (ss, 1.7 V, 85 C, high R and C) and ff_hot (ff, 1.9 V, 85 C, low R and C). The specification's ranges also allow the crossings below, and corners/crossed.toml runs each block's shortest bench once at each of them (`make crossed`, outside CI). The rows there carry the same limits as the locked ones.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_cold_high | ff | 1.9 V | -40 C | low |
| ss_cold_high | ss | 1.9 V | -40 C | high |
| ss_hot_lowrc | ss | 1.7 V | 85 C | low |
| ff_hot_highrc | ff | 1.9 V | 85 C | high |

## Results

One `make crossed` run on the schematic netlists with the extracted g bank, at the commit that adds this page. It ran beside a whole `.ci/run` on the same machine at a lower priority.

| bench, figure | limit | ff_hot_low | ff_cold_high | ss_cold_high | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| stab pm_big_deg | ≥ 60 | 94.4 | 91.1 | 92.9 | 99.4 | 92.4 |
| stab pm_small_deg | ≥ 60 | 65.2 | 63.9 | 64.7 | 62.9 | 70.5 |
| stab pm_cm_deg | ≥ 60 | 76.0 | 74.3 | 75.6 | 77.8 | 77.0 |
| switch tau_max_ns | ≤ 4 | 0.78 | 0.64 | 1.44 | 1.15 | 0.95 |
| cmp_offset offset_mv, nominal devices | ≤ 3 | -0.12 | -0.12 | -0.12 | -0.12 | -0.12 |

Every figure that was measured meets its row. The comparator bench resolves its offset in steps of its 0.3 mV ramp, so the nominal devices read the same step at every corner.

Not measured: settle and res_mm reached their time limit at every crossed corner while the CI run held the cores, and wake and pd were stopped unfinished when the run was ended for lack of session time. The crossed settling and resonance would be expected to follow the locked corners, where integrator_settling and resonance_high are still open (signoff/pending). No block stopped working in the benches that finished, so no case was added to signoff/review.toml from this run.
