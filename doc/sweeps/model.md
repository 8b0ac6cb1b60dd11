# Model SNDR over mismatch

The model bench (`benches/model.py`) runs the ramp, dac and comparators benches on each
draw, searches and trims the offset on the real-number model at 1.2 V and 27 C, and converts
a coherent -1 dBFS tone of 1213 cycles in 4096 words (5.92 MHz) with gain untrimmed. Its
comparator and kT/C noise are estimates from .noise.
Each sample is its own fixed-seed mismatch draw at ss_1v08_m40c, simulated on the schematic of commit 8343cb7 (28df9e1 changes only documents), front end extracted.

The page was made by

```
signoff sim signoff/yucta.toml model --corner ss_1v08_m40c --samples 30 --out build/sweep/model -j 8
python3 benches/sweep.py model --corner ss_1v08_m40c --samples 30 --runs build/sweep/model --page doc/sweeps/model.md --design 'commit 8343cb7 (28df9e1 changes only documents), front end extracted'
```

## Summary

30 samples, 24 ran, 6 failed. Sigma is the sample standard deviation, and worst is the value furthest from zero.

| figure | mean | sigma | worst |
|---|---|---|---|
| sndr_db (dB) | +51.63 | 1.072 | +53.28 |
| spur_nyquist_dbc (dBc) | -73.65 | 11.02 | -99.47 |
| spur_image_dbc (dBc) | -61.02 | 6.649 | -76.78 |
| offset_residual_lsb (LSB) | +0.2407 | 0.195 | +0.625 |

The worst column reads furthest from zero. For SNDR the worst is the lowest, 49.98 dB in sample 2, and 22 of 24 samples that ran are below 53 dB. The highest spurs are -61.5 dBc at fs/2 and -53.5 dBc at fs/2 - fin.

A failed sample did not run or printed no figure, and is left out of the summary.

## Samples

| sample | sndr_db | spur_nyquist_dbc | spur_image_dbc | offset_residual_lsb |
|---|---|---|---|---|
| 1 | +51.2680 | -73.8000 | -60.9700 | +0.1406 |
| 2 | +49.9780 | -62.4400 | -59.1700 | +0.4937 |
| 3 | +50.0730 | -88.2300 | -53.5000 | +0.0313 |
| 4 | +50.3940 | -64.3300 | -54.0800 | +0.3281 |
| 5 | +50.0120 | -86.2600 | -53.4900 | +0.0000 |
| 6 | +51.9170 | -70.7600 | -63.3600 | +0.1719 |
| 7 | +52.3120 | -61.4600 | -61.1300 | +0.6250 |
| 8 | +53.2800 | -68.4200 | -73.9600 | +0.2642 |
| 9 | +52.4590 | -61.4800 | -76.7800 | +0.6221 |
| 10 | +51.6670 | -71.8100 | -58.1800 | +0.1963 |
| 11 | +52.3800 | -71.1000 | -61.2500 | +0.2017 |
| 12 | failed | failed | failed | failed |
| 13 | +53.1330 | -99.4700 | -61.8500 | +0.1006 |
| 14 | +50.6640 | -64.0100 | -56.0200 | +0.3589 |
| 15 | failed | failed | failed | failed |
| 16 | failed | failed | failed | failed |
| 17 | +50.8910 | -62.0600 | -57.2900 | +0.4839 |
| 18 | +52.8620 | -77.1800 | -68.8900 | +0.1406 |
| 19 | +52.0140 | -80.7900 | -57.1100 | +0.0156 |
| 20 | +50.0390 | -78.1500 | -56.5500 | +0.0210 |
| 21 | +51.7630 | -63.0800 | -61.2100 | +0.4868 |
| 22 | +51.2760 | -83.2900 | -56.1100 | +0.0679 |
| 23 | +52.3080 | -62.8300 | -61.3400 | +0.4219 |
| 24 | failed | failed | failed | failed |
| 25 | +52.8510 | -65.4100 | -73.2300 | +0.2886 |
| 26 | +50.6490 | -74.1100 | -53.6800 | +0.1626 |
| 27 | +52.3310 | -83.3000 | -57.4800 | +0.1025 |
| 28 | +52.6350 | -93.7800 | -67.8000 | +0.0498 |
| 29 | failed | failed | failed | failed |
| 30 | failed | failed | failed | failed |
