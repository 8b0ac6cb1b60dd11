# Skew, gain and sampling delay over mismatch

The ramp bench (`benches/ramp.sp`) runs both channels' front ends, arrays, drivers and
comparators on a piecewise ramp, six levels on both slopes per channel, and steps every
split half after each hold. Skew is the largest difference of the two channels' sampling
delays over the levels, gain mismatch compares the channels' sampling gains over their
arrays' reach, and the delay spread is the largest minus the smallest delay of a channel.
Each sample is its own fixed-seed mismatch draw at ss_1v08_m40c, simulated on the schematic of commit 224f5f6, front end extracted.

The page was made by

```
signoff sim signoff/yucta.toml ramp --corner ss_1v08_m40c --samples 30 --out build/sweep/ramp_ss -j 8
python3 benches/sweep.py ramp --corner ss_1v08_m40c --samples 30 --runs build/sweep/ramp_ss --page doc/sweeps/ramp_ss.md --design 'commit 224f5f6, front end extracted'
```

## Summary

30 samples, 30 ran, 0 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| skew_ps (ps) | +5.687 | 3.12 | +11.87 |
| gain_mismatch_pct (%) | +0.01374 | 0.008964 | +0.03405 |
| delay_spread_ps (ps) | +11.72 | 0.7177 | +13.04 |

## Samples

| sample | skew_ps | gain_mismatch_pct | delay_spread_ps |
|---|---|---|---|
| 1 | +6.2328 | +0.0219 | +13.0364 |
| 2 | +6.5110 | +0.0155 | +11.8391 |
| 3 | +4.5951 | +0.0290 | +10.5132 |
| 4 | +1.4895 | +0.0018 | +11.8370 |
| 5 | +5.1235 | +0.0070 | +11.1392 |
| 6 | +9.2273 | +0.0071 | +12.2708 |
| 7 | +11.8668 | +0.0313 | +12.1823 |
| 8 | +2.7901 | +0.0082 | +12.0436 |
| 9 | +6.3856 | +0.0014 | +12.9777 |
| 10 | +2.3366 | +0.0212 | +11.6049 |
| 11 | +3.7345 | +0.0043 | +11.6727 |
| 12 | +5.2591 | +0.0052 | +11.5442 |
| 13 | +9.2427 | +0.0171 | +11.9745 |
| 14 | +6.1759 | +0.0071 | +11.2632 |
| 15 | +1.8371 | +0.0070 | +10.9869 |
| 16 | +3.1036 | +0.0018 | +11.3094 |
| 17 | +4.2221 | +0.0086 | +10.4906 |
| 18 | +11.2163 | +0.0340 | +10.9275 |
| 19 | +4.5163 | +0.0087 | +12.6581 |
| 20 | +5.6516 | +0.0107 | +12.5107 |
| 21 | +3.7168 | +0.0181 | +11.3390 |
| 22 | +8.6847 | +0.0250 | +12.3922 |
| 23 | +11.6459 | +0.0104 | +10.6791 |
| 24 | +4.5106 | +0.0109 | +12.2845 |
| 25 | +10.7235 | +0.0092 | +11.8062 |
| 26 | +1.3322 | +0.0165 | +10.7385 |
| 27 | +7.6852 | +0.0195 | +12.5359 |
| 28 | +1.8002 | +0.0255 | +11.2467 |
| 29 | +5.7033 | +0.0136 | +11.3473 |
| 30 | +3.3005 | +0.0148 | +12.4342 |
