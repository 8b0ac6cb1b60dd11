# Tone on transistors and on the model, ff_1v32_105c without mismatch

The tone bench (`benches/tone.py`) converts one coherent tone of 19 cycles in 64 words (5.9375 MHz
at 20 MS/s, 0.6803 V peak, -1 dBFS of the ramp bench's full scale of +-0.7633 V) on the whole
converter on transistors and on the real-number model, at the same sampling instants. The transistor
record is eight runs of ten words, each from reset with its first two words dropped and its tone
shifted so that the rest are eight consecutive samples of the record. The model converts the same
record from this corner's block runs, as the model bench takes them, with its noise terms at zero,
since the transient has no noise. Both leave the offset pins at 0, so in a mismatch sample the
channels' offset difference stands at fs/2, which the tester's trim would take out; the SNDR without
that bin stands beside the whole one. The simulations ran on the schematic of commit 75b7c73 with
uncommitted changes, front end extracted.

The page was made by `make tone CORNER=ff_1v32_105c SAMPLE=0 JOBS=8`, which runs

```
signoff sim signoff/yucta.toml tone --corner ff_1v32_105c --out build/tone/ff_1v32_105c -j 1
python3 benches/tone.py page --corner ff_1v32_105c --sample 0 --jobs 8 --runs build/tone/ff_1v32_105c --signoff 'signoff sim signoff/yucta.toml tone --corner ff_1v32_105c --out build/tone/ff_1v32_105c -j 1' --design 'commit 75b7c73 with uncommitted changes, front end extracted'
```

## Figures

Spurs are in dBc, harmonics folded into the first Nyquist zone. The difference is the model's figure
less the transistors'.

| figure | transistors | model | difference |
|---|---|---|---|
| SNDR (dB) | 60.37 | 60.95 | +0.58 |
| SNDR without fs/2, the offset that the trim takes out (dB) | 60.37 | 60.96 | +0.60 |
| SFDR (dB) | 67.30 (bin 31) | 68.21 (bin 11) | +0.92 |
| harmonic 3 (bin 7) | -84.93 | -72.15 | +12.79 |
| image fs/2 - fin (bin 13) | -76.00 | -74.09 | +1.91 |
| harmonic 5 (bin 31) | -67.30 | -79.59 | -12.30 |

Below -75 dBc on both sides: harmonic 4 (bin 12), harmonic 2 (bin 26), offset fs/2 (bin 32). Word by
word, the model's codes differ from the transistors' by 1 LSB at most and 0.38 LSB rms. In a record
this short a spur of -75 dBc is 0.081 LSB peak, and one word that differs by one code moves a bin by
up to 0.031 LSB, so a few such words move a spur by several dB.

## Codes

| sample | channel | transistors | model | difference |
|---|---|---|---|---|
| 0 | A | 59 | 58 | -1 |
| 1 | B | 660 | 660 | +0 |
| 2 | A | 878 | 878 | +0 |
| 3 | B | 150 | 150 | +0 |
| 4 | A | 355 | 355 | +0 |
| 5 | B | 964 | 964 | +0 |
| 6 | A | 405 | 405 | +0 |
| 7 | B | 121 | 121 | +0 |
| 8 | A | 844 | 845 | +1 |
| 9 | B | 709 | 709 | +0 |
| 10 | A | 63 | 63 | +0 |
| 11 | B | 574 | 574 | +0 |
| 12 | A | 923 | 923 | +0 |
| 13 | B | 210 | 210 | +0 |
| 14 | A | 275 | 275 | +0 |
| 15 | B | 950 | 950 | +0 |
| 16 | A | 493 | 493 | +0 |
| 17 | B | 84 | 83 | -1 |
| 18 | A | 778 | 778 | +0 |
| 19 | B | 785 | 785 | +0 |
| 20 | A | 86 | 86 | +0 |
| 21 | B | 485 | 485 | +0 |
| 22 | A | 952 | 952 | +0 |
| 23 | B | 282 | 282 | +0 |
| 24 | A | 204 | 204 | +0 |
| 25 | B | 920 | 920 | +0 |
| 26 | A | 582 | 582 | +0 |
| 27 | B | 63 | 62 | -1 |
| 28 | A | 702 | 702 | +0 |
| 29 | B | 850 | 850 | +0 |
| 30 | A | 125 | 125 | +0 |
| 31 | B | 398 | 398 | +0 |
| 32 | A | 964 | 965 | +1 |
| 33 | B | 363 | 363 | +0 |
| 34 | A | 145 | 145 | +0 |
| 35 | B | 873 | 873 | +0 |
| 36 | A | 668 | 668 | +0 |
| 37 | B | 59 | 59 | +0 |
| 38 | A | 618 | 618 | +0 |
| 39 | B | 902 | 903 | +1 |
| 40 | A | 179 | 178 | -1 |
| 41 | B | 314 | 314 | +0 |
| 42 | A | 960 | 960 | +0 |
| 43 | B | 449 | 449 | +0 |
| 44 | A | 100 | 100 | +0 |
| 45 | B | 813 | 813 | +0 |
| 46 | A | 748 | 748 | +0 |
| 47 | B | 73 | 73 | +0 |
| 48 | A | 530 | 530 | +0 |
| 49 | B | 939 | 940 | +1 |
| 50 | A | 245 | 245 | +0 |
| 51 | B | 238 | 238 | +0 |
| 52 | A | 937 | 937 | +0 |
| 53 | B | 538 | 538 | +0 |
| 54 | A | 71 | 71 | +0 |
| 55 | B | 741 | 741 | +0 |
| 56 | A | 819 | 819 | +0 |
| 57 | B | 103 | 103 | +0 |
| 58 | A | 441 | 441 | +0 |
| 59 | B | 960 | 961 | +1 |
| 60 | A | 321 | 321 | +0 |
| 61 | B | 173 | 173 | +0 |
| 62 | A | 898 | 898 | +0 |
| 63 | B | 625 | 625 | +0 |
