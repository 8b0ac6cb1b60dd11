# Skew, gain and sampling delay over mismatch

The ramp bench (`benches/ramp.sp`) runs both channels' front ends, arrays, drivers and
comparators on a piecewise ramp, six levels on both slopes per channel, and steps every
split half after each hold. Skew is the largest difference of the two channels' sampling
delays over the levels, gain mismatch compares the channels' sampling gains over their
arrays' reach, and the delay spread is the largest minus the smallest delay of a channel.
Each sample is its own fixed-seed mismatch draw at tt_1v20_27c, simulated on the schematic of commit a42a5ed, front end extracted.

The page was made by

```
signoff sim signoff/yucta.toml ramp --corner tt_1v20_27c --samples 30 --out build/sweep/ramp -j 8
python3 benches/sweep.py ramp --samples 30 --runs build/sweep/ramp --page doc/sweeps/ramp.md --design 'commit a42a5ed, front end extracted'
```

## Summary

30 samples, 29 ran, 1 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| skew_ps (ps) | +4.058 | 2.872 | +9.986 |
| gain_mismatch_pct (%) | +0.01629 | 0.008189 | +0.04324 |
| delay_spread_ps (ps) | +7.832 | 0.6092 | +9.231 |

A failed sample did not run or printed no figure, and is left out of the summary.

## Samples

| sample | skew_ps | gain_mismatch_pct | delay_spread_ps |
|---|---|---|---|
| 1 | +3.2952 | +0.0183 | +7.4089 |
| 2 | +3.4325 | +0.0081 | +9.2313 |
| 3 | +0.9461 | +0.0222 | +8.4796 |
| 4 | +1.0989 | +0.0183 | +7.4483 |
| 5 | +5.3726 | +0.0089 | +7.9049 |
| 6 | +6.9013 | +0.0048 | +8.0971 |
| 7 | +8.0465 | +0.0217 | +8.3412 |
| 8 | +2.1763 | +0.0189 | +7.9783 |
| 9 | +2.1892 | +0.0220 | +7.2726 |
| 10 | +1.9394 | +0.0178 | +6.9654 |
| 11 | +5.7210 | +0.0092 | +7.3070 |
| 12 | +4.4699 | +0.0060 | +7.1358 |
| 13 | +6.9482 | +0.0142 | +7.8613 |
| 14 | +2.8777 | +0.0178 | +9.0370 |
| 15 | failed | failed | failed |
| 16 | +1.5979 | +0.0080 | +8.1206 |
| 17 | +1.2481 | +0.0030 | +7.8126 |
| 18 | +7.7568 | +0.0432 | +8.1415 |
| 19 | +3.6370 | +0.0143 | +6.8729 |
| 20 | +1.7960 | +0.0126 | +8.7829 |
| 21 | +1.5762 | +0.0175 | +7.3521 |
| 22 | +9.9857 | +0.0154 | +8.0314 |
| 23 | +9.8898 | +0.0198 | +7.9652 |
| 24 | +2.4712 | +0.0140 | +7.2188 |
| 25 | +8.3552 | +0.0118 | +7.8637 |
| 26 | +0.6116 | +0.0240 | +7.0147 |
| 27 | +6.5717 | +0.0281 | +8.2421 |
| 28 | +0.9285 | +0.0226 | +7.9146 |
| 29 | +3.8425 | +0.0088 | +7.1704 |
| 30 | +1.9868 | +0.0211 | +8.1587 |
