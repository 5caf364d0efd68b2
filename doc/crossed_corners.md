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

One run of `make crossed` (`signoff run corners/crossed.toml` on the machine's 8 cores, alone) at commit b37b34e, on the schematic netlists with the extracted g bank (its top tracks shielded) and the OTA's schematic. It took 9 minutes and 59 CPU-minutes.

| bench, figure | limit | ff_hot_low | ff_cold_high | ss_cold_high | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|
| stab pm_big_deg | ≥ 60 | 94.9 | 91.0 | 92.7 | 100.5 | 92.3 |
| stab pm_small_deg | ≥ 60 | 64.5 | 63.5 | 64.5 | 62.5 | 69.6 |
| stab pm_cm_deg | ≥ 60 | 75.9 | 74.6 | 74.8 | 77.3 | 77.2 |
| settle t_settle_ns | ≤ 40 | 40.3 | 26.5 | 48.0 | 36.0 | 48.9 |
| res_mm err_pct_fs, setting 15, nominal draw | ≤ 0.1 | 0.061 | 0.046 | 0.063 | 0.053 | 0.078 |
| switch tau_max_ns | ≤ 4 | 0.23 | 0.26 | 0.58 | 0.33 | 0.28 |
| cmp_offset offset_mv, nominal devices | ≤ 3 | -0.12 | -0.12 | -0.12 | -0.12 | -0.12 |
| wake t_bias_ns | ≤ 1000 | 105 | 95 | 113 | 109 | 121 |
| wake faults | 0 | 0 | 0 | 0 | 0 | 0 |
| pd ipd_ua at 85 C or the corner's temperature | < 1 (stretch) | 0.028 | 0.007 | 0.009 | 0.017 | 0.033 |

Every block works at every crossing, and every row but one meets its limit there. integrator_settling misses 40 ns at three crossings, by 0.3 ns with fast transistors at 1.7 V and by 8 to 9 ns wherever the resistors and capacitors are high, as it does at the locked slow corners, where it stays open in signoff/pending. No new case came from these crossings, so none was added to signoff/review.toml. The comparator bench resolves its offset in steps of its 0.3 mV ramp, so the nominal devices read the same step at every corner. pd runs at the crossing's own temperature, so its -40 C figures are not the 85 C stretch row's.

The first run (commit 80bd9e8, before the third settling attempt and the g bank's shields) missed integrator_settling at four crossings (up to 52.2 ns) and the setting-15 ring at four (0.098 to 0.130% fs).
