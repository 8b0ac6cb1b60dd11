# Comparator offset over mismatch

The comparator bench (`benches/comparator_tb.sp`) runs channel A's comparator on its own
top plates, behind the bootstrapped switches and with its enable from the phase generator.
It finds the threshold with a bisection of nine conversions on the input and refers it to
the top plates, so the offset below holds the mismatch of the preamplifier, both latches,
the switches and the array. It is the top-plate difference (p minus n) at which the
decision changes, resolved to about 0.03 mV.
Each sample is its own fixed-seed mismatch draw at tt_1v20_27c, simulated on the schematic of commit 6d7af04, with the first-cut bootstrapped switch.

The page was made by

```
signoff sim signoff/yucta.toml comparator --corner tt_1v20_27c --samples 30 --out build/sweep/comparator -j 2
python3 benches/sweep.py comparator --samples 30 --runs build/sweep/comparator --page doc/sweeps/comparator.md --design 'commit 6d7af04, with the first-cut bootstrapped switch'
```

## Summary

30 samples, 30 ran, 0 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| offset_mv (mV) | +0.06573 | 2.754 | +6.682 |

In LSB of 1.49 mV at the input, sigma is 1.85 LSB and the worst sample +4.48 LSB.

## Samples

| sample | offset_mv |
|---|---|
| 1 | +0.4670 |
| 2 | -0.4961 |
| 3 | +3.7403 |
| 4 | +0.0517 |
| 5 | +2.4940 |
| 6 | -1.3672 |
| 7 | -1.9941 |
| 8 | +0.1289 |
| 9 | +3.1351 |
| 10 | -4.3310 |
| 11 | +0.0055 |
| 12 | -3.1616 |
| 13 | +1.1585 |
| 14 | +3.1508 |
| 15 | +2.8696 |
| 16 | +3.4264 |
| 17 | +1.7093 |
| 18 | -0.9664 |
| 19 | +0.5227 |
| 20 | +0.9886 |
| 21 | -2.6135 |
| 22 | -4.5593 |
| 23 | +0.4749 |
| 24 | -4.4941 |
| 25 | -2.0339 |
| 26 | +6.6825 |
| 27 | +1.5653 |
| 28 | -4.0315 |
| 29 | -1.4928 |
| 30 | +0.9423 |
