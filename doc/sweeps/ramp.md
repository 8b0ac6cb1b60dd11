# Skew, gain and sampling delay over mismatch

The ramp bench (`benches/ramp.sp`) runs both channels' front ends, arrays, drivers and
comparators on a piecewise ramp, six levels on both slopes per channel, and steps every
split half after each hold. Skew is the largest difference of the two channels' sampling
delays over the levels, gain mismatch compares the channels' sampling gains over their
arrays' reach, and the delay spread is the largest minus the smallest delay of a channel.
Each sample is its own fixed-seed mismatch draw at tt_1v20_27c, simulated on the schematic of commit 799cd56 (the hold delay chain of 0.5 um, before it was widened), front end extracted.

The page was made by

```
signoff sim signoff/yucta.toml ramp --corner tt_1v20_27c --samples 30 --out build/sweep/ramp -j 6
python3 benches/sweep.py ramp --samples 30 --runs build/sweep/ramp --page doc/sweeps/ramp.md --design 'commit 799cd56 (the hold delay chain of 0.5 um, before it was widened), front end extracted'
```

## Summary

30 samples, 29 ran, 1 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| skew_ps (ps) | +3.906 | 1.864 | +8.475 |
| gain_mismatch_pct (%) | +0.02521 | 0.01694 | +0.05765 |
| delay_spread_ps (ps) | +7.812 | 0.9337 | +9.191 |

A failed sample did not run or printed no figure, and is left out of the summary.

## Samples

| sample | skew_ps | gain_mismatch_pct | delay_spread_ps |
|---|---|---|---|
| 1 | +7.3622 | +0.0130 | +7.7262 |
| 2 | +3.6621 | +0.0413 | +7.9610 |
| 3 | +5.1913 | +0.0199 | +7.2070 |
| 4 | +8.4752 | +0.0331 | +6.6015 |
| 5 | +1.6725 | +0.0129 | +7.2175 |
| 6 | +5.3134 | +0.0208 | +8.5769 |
| 7 | +4.4689 | +0.0014 | +9.1693 |
| 8 | +4.0488 | +0.0570 | +8.3610 |
| 9 | +6.5037 | +0.0227 | +8.5830 |
| 10 | +3.4342 | +0.0210 | +9.1914 |
| 11 | +6.0298 | +0.0184 | +8.8114 |
| 12 | +5.4663 | +0.0099 | +7.5091 |
| 13 | +2.8481 | +0.0142 | +8.7958 |
| 14 | +2.3213 | +0.0047 | +6.0919 |
| 15 | +1.8235 | +0.0495 | +8.5951 |
| 16 | +2.8568 | +0.0144 | +6.9634 |
| 17 | +1.3986 | +0.0390 | +6.5267 |
| 18 | failed | failed | failed |
| 19 | +1.9392 | +0.0577 | +8.4399 |
| 20 | +3.9056 | +0.0078 | +7.3279 |
| 21 | +6.5699 | +0.0468 | +8.9104 |
| 22 | +2.5767 | +0.0263 | +7.1355 |
| 23 | +2.2880 | +0.0187 | +7.3473 |
| 24 | +4.9405 | +0.0249 | +8.6690 |
| 25 | +1.6988 | +0.0462 | +7.0530 |
| 26 | +3.6793 | +0.0289 | +8.2147 |
| 27 | +3.1323 | +0.0016 | +8.7660 |
| 28 | +2.3658 | +0.0481 | +7.6853 |
| 29 | +4.5657 | +0.0306 | +7.2154 |
| 30 | +2.7302 | +0.0003 | +5.8871 |
