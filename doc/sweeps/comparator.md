# Comparator offset over mismatch

The comparator bench (`benches/comparator_tb.sp`) runs channel A's comparator on its own
top plates, behind the bootstrapped switches and with its enable from the phase generator.
It finds the threshold with a bisection of nine conversions on the input and refers it to
the top plates, so the offset below holds the mismatch of the preamplifier, both latches,
the switches and the array. It is the top-plate difference (p minus n) at which the
decision changes, resolved to about 0.03 mV.
Each sample is its own fixed-seed mismatch draw at tt_1v20_27c, simulated on the schematic of commit a42a5ed, front end extracted.

The page was made by

```
signoff sim signoff/yucta.toml comparator --corner tt_1v20_27c --samples 30 --out build/sweep/comparator -j 8
python3 benches/sweep.py comparator --samples 30 --runs build/sweep/comparator --page doc/sweeps/comparator.md --design 'commit a42a5ed, front end extracted'
```

## Summary

30 samples, 30 ran, 0 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| offset_mv (mV) | -1.087 | 2.95 | -7.399 |

In LSB of 1.49 mV at the input, sigma is 1.98 LSB and the worst sample -4.97 LSB.

## Samples

| sample | offset_mv |
|---|---|
| 1 | -2.1787 |
| 2 | -4.5873 |
| 3 | -4.5874 |
| 4 | -1.4033 |
| 5 | +4.8554 |
| 6 | -1.5860 |
| 7 | -1.6824 |
| 8 | -0.5524 |
| 9 | -0.9422 |
| 10 | +2.1118 |
| 11 | -2.4166 |
| 12 | -1.0608 |
| 13 | +1.2937 |
| 14 | +2.4320 |
| 15 | -1.0623 |
| 16 | -2.7520 |
| 17 | +2.4233 |
| 18 | -2.8606 |
| 19 | -0.4853 |
| 20 | -3.3353 |
| 21 | +3.1764 |
| 22 | -0.2417 |
| 23 | -5.2426 |
| 24 | -4.5578 |
| 25 | -2.7445 |
| 26 | +4.5045 |
| 27 | -7.3988 |
| 28 | -0.7787 |
| 29 | +2.1541 |
| 30 | -3.1019 |
