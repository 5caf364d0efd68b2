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

One run of `signoff run corners/crossed.toml -j 6` (the run of `make crossed`, on six cores) at commit 80bd9e8, on the schematic netlists with the extracted g bank and the OTA's schematic, with two other simulations beside it.

| bench, figure | limit | ff_hot_low | ff_cold_high | ss_cold_high | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| stab pm_big_deg | ≥ 60 | 94.4 | 91.1 | 92.9 | 99.4 | 92.4 |
| stab pm_small_deg | ≥ 60 | 65.2 | 63.9 | 64.7 | 62.9 | 70.5 |
| stab pm_cm_deg | ≥ 60 | 76.0 | 74.3 | 75.6 | 77.8 | 77.0 |
| settle t_settle_ns | ≤ 40 | 40.4 | 30.0 | 50.9 | 41.5 | 52.2 |
| res_mm err_pct_fs, setting 15, nominal draw | ≤ 0.1 | 0.111 | 0.098 | 0.116 | 0.107 | 0.130 |
| switch tau_max_ns | ≤ 4 | 0.78 | 0.64 | 1.44 | 1.15 | 0.95 |
| cmp_offset offset_mv, nominal devices | ≤ 3 | -0.12 | -0.12 | -0.12 | -0.12 | -0.12 |
| wake t_bias_ns | ≤ 1000 | 104 | 100 | 117 | 107 | 117 |
| wake faults | 0 | 0 | 0 | 0 | 0 | 0 |
| pd ipd_ua at 85 C or the corner's temperature | < 1 (stretch) | 0.028 | 0.007 | 0.009 | 0.017 | 0.033 |

Every block works at every crossing. The phase margins, the input switch, the comparator, the wake-up and the power-down current meet their rows. integrator_settling misses 40 ns at four crossings (up to 52.2 ns with fast transistors and high capacitors) and the setting-15 ring misses 0.1% fs at four (up to 0.130% fs at the same corner), as both rows do at the locked corners, where they stay open in signoff/pending. No new case came from these crossings, so none was added to signoff/review.toml. The comparator bench resolves its offset in steps of its 0.3 mV ramp, so the nominal devices read the same step at every corner. pd runs at the crossing's own temperature, so its -40 C figures are not the 85 C stretch row's.
