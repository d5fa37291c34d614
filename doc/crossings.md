# Corner crossings

The locked corners pair slow devices with low supply and cold, and fast devices with high
supply and heat. The ranges also allow the crossings below, and each block's shortest bench is
run there with `make crossings` (configuration `crossings/damclk_crossings.toml`), outside CI.

| crossing | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -20 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ff_hot_passives_high | ff | 1.98 V | 85 C | high |
| ss_cold_passives_low | ss | 1.62 V | -20 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

## Results

Two `make crossings` runs on 2026-12-25 and 2026-12-26, on the schematic of commit 72025dc (its
blocks, unchanged at the time). The first, at the lowest priority while the CI run held all
eight cores, finished the vi bench at every crossing and the integ bench at the first; its cmp
and track runs at the first crossing ran out of signoff's 30 minutes while they waited for the
CPU. The second ran cmp, integ and track again at every crossing once the CI run had freed the
cores (`make crossings BLOCK_BENCHES="cmp integ track"`).

Three blocks changed after these two runs: the comparator's MOFFT, which holds the tail off
while disabled, became 4 um long; part of the integrator's Cint now joins at the end of the
fast-filter span instead of the bypass's; and the trim string was widened (commit 38aab73,
`doc/failures.md`, "The trim range fell short at ss_cold and ff_hot"). A third run covers the
changed blocks; its table comes first, and the earlier runs' table follows it.

### Run of 2026-12-26 on the blocks of commit 82b4c85

One `make crossings` run on 2026-12-26 at about 12:05, on the tree of commit 0f90b12 (whose
blocks are those of the CI run of 82b4c85: the long MOFFT, the join at the span's end and the
widened string), with the cores otherwise free but for the drift and supply_code0 runs. Every
bench ran at every crossing.

| bench | figure | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| vi | pm_deg (at least 60) | 88.9 | 89.3 | 89.4 | 88.9 | 90.3 | 88.5 |
| vi | trim_dnl, LSB (at most 0.5) | 0.049 | 0.100 | 0.057 | 0.017 | 0.068 | 0.087 |
| vi | gate margin at code 0, V | 0.474 | 0.256 | 0.622 | 0.107 | 0.270 | 0.459 |
| vi | vi_ota tail Vds with the boost, mV | 47 | 99 | 107 | 42 | 83 | 62 |
| integ | pm_deg (at least 60) | 92.1 | 93.1 | 92.3 | 91.4 | 92.4 | 92.5 |
| cmp | delay_ns | 141.1 | 118.2 | 143.3 | 118.0 | 131.2 | 129.5 |
| cmp | noise_nv at 1 MHz | 23.1 | 34.4 | 32.1 | 24.9 | 32.5 | 24.6 |
| cmp | vds_margin_mv | 327 | 17.5 | 35.0 | 305 | 107 | 206 |
| cmp | idd_ua | 4.91 | 4.38 | 4.57 | 4.69 | 4.76 | 4.44 |
| track | track_lag_mv (own row, at most 0.1) | 0.0047 | 0.047 | 0.018 | **0.110** | 0.077 | 0.014 |

### Earlier runs, on the blocks of commit 72025dc

| bench | figure | ss_cold_high_supply | ff_hot_low_supply | ff_hot_passives_high | ss_cold_passives_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| vi | pm_deg (at least 60) | 89.1 | 89.6 | 89.8 | 89.1 | 90.5 | 88.8 |
| vi | trim_dnl, LSB (at most 0.5) | 0.067 | 0.192 | 0.109 | 0.011 | 0.137 | 0.135 |
| vi | gate margin at code 0, V | 0.481 | 0.265 | 0.630 | 0.114 | 0.279 | 0.467 |
| vi | vi_ota tail Vds with the boost, mV | 47 | 99 | 108 | 42 | 84 | 62 |
| integ | pm_deg (at least 60) | 92.1 | 93.1 | 92.3 | 92.5 | 92.4 | 92.3 |
| cmp | delay_ns | 141.1 | 118.4 | 143.6 | 118.0 | 131.2 | 129.5 |
| cmp | noise_nv at 1 MHz | 23.1 | 36.0 | 33.7 | 24.9 | 32.6 | 24.6 |
| cmp | vds_margin_mv | 327 | 24.8 | 38.4 | 305 | 107 | 206 |
| cmp | idd_ua | 4.91 | 4.37 | 4.56 | 4.69 | 4.76 | 4.44 |
| track | track_lag_mv (own row, at most 0.1) | 0.0047 | 0.047 | 0.018 | **0.110** | 0.077 | 0.014 |

## What the crossings show

Both runs say the same; the figures here are those of the run of 2026-12-26.

- track_lag misses its own row at ss_cold_passives_low, 0.110 mV against 0.1 mV. Low
  passives shorten the RC gap after steer-off to 85 ns, while slow cold switches keep their
  time constant at 6.4 ns, so Cs has about 13 time constants instead of 18. The gap is not
  mended yet: the case is listed in `signoff/pending` (crossing_track_lag) and the fix is a
  longer gap, or one that does not follow the passives.
- The comparator keeps its pair out of triode at every crossing, least at ff_hot_low_supply
  (17.5 mV of margin over 2 n UT, 24.8 mV before the long MOFFT), and its delay stays under
  150 ns. Its noise is over the plan's 25 nV/rtHz wherever the devices are fast or hot, as at
  ff_hot.
- The vi_ota tail has least Vds where the passives are low with slow devices (42 mV at
  ss_cold_passives_low), which is review item D8, still open. The gate margin at code 0 is
  least at the same crossing (0.107 V on the widened string, 0.114 V before), as the first
  review's R2 case expects.
- Every other row that ran is met.
