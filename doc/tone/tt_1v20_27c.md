# Tone on transistors and on the model, tt_1v20_27c without mismatch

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

The page was made by `make tone CORNER=tt_1v20_27c SAMPLE=0 JOBS=8`, which runs

```
signoff sim signoff/yucta.toml tone --corner tt_1v20_27c --out build/tone/tt_1v20_27c -j 1
python3 benches/tone.py page --corner tt_1v20_27c --sample 0 --jobs 8 --runs build/tone/tt_1v20_27c --signoff 'signoff sim signoff/yucta.toml tone --corner tt_1v20_27c --out build/tone/tt_1v20_27c -j 1' --design 'commit 75b7c73 with uncommitted changes, front end extracted'
```

## Figures

Spurs are in dBc, harmonics folded into the first Nyquist zone. The difference is the model's figure
less the transistors'.

| figure | transistors | model | difference |
|---|---|---|---|
| SNDR (dB) | 57.75 | 59.78 | +2.03 |
| SNDR without fs/2, the offset that the trim takes out (dB) | 57.75 | 59.78 | +2.03 |
| SFDR (dB) | 65.81 (bin 29) | 68.92 (bin 15) | +3.11 |
| harmonic 3 (bin 7) | -66.13 | -77.76 | -11.63 |
| image fs/2 - fin (bin 13) | -69.13 | -70.55 | -1.42 |
| harmonic 5 (bin 31) | -70.16 | -69.75 | +0.41 |

Below -75 dBc on both sides: harmonic 4 (bin 12), harmonic 2 (bin 26), offset fs/2 (bin 32). Word by
word, the model's codes differ from the transistors' by 1 LSB at most and 0.61 LSB rms. In a record
this short a spur of -75 dBc is 0.081 LSB peak, and one word that differs by one code moves a bin by
up to 0.031 LSB, so a few such words move a spur by several dB.

## Codes

| sample | channel | transistors | model | difference |
|---|---|---|---|---|
| 0 | A | 59 | 59 | +0 |
| 1 | B | 660 | 660 | +0 |
| 2 | A | 877 | 878 | +1 |
| 3 | B | 150 | 150 | +0 |
| 4 | A | 356 | 355 | -1 |
| 5 | B | 963 | 964 | +1 |
| 6 | A | 405 | 405 | +0 |
| 7 | B | 122 | 121 | -1 |
| 8 | A | 844 | 845 | +1 |
| 9 | B | 709 | 709 | +0 |
| 10 | A | 63 | 63 | +0 |
| 11 | B | 574 | 574 | +0 |
| 12 | A | 922 | 923 | +1 |
| 13 | B | 211 | 210 | -1 |
| 14 | A | 276 | 275 | -1 |
| 15 | B | 950 | 950 | +0 |
| 16 | A | 493 | 493 | +0 |
| 17 | B | 84 | 84 | +0 |
| 18 | A | 778 | 778 | +0 |
| 19 | B | 784 | 784 | +0 |
| 20 | A | 87 | 86 | -1 |
| 21 | B | 486 | 486 | +0 |
| 22 | A | 952 | 952 | +0 |
| 23 | B | 282 | 282 | +0 |
| 24 | A | 205 | 204 | -1 |
| 25 | B | 919 | 920 | +1 |
| 26 | A | 582 | 582 | +0 |
| 27 | B | 63 | 63 | +0 |
| 28 | A | 702 | 702 | +0 |
| 29 | B | 849 | 850 | +1 |
| 30 | A | 125 | 125 | +0 |
| 31 | B | 398 | 398 | +0 |
| 32 | A | 964 | 964 | +0 |
| 33 | B | 363 | 363 | +0 |
| 34 | A | 146 | 145 | -1 |
| 35 | B | 873 | 873 | +0 |
| 36 | A | 667 | 668 | +1 |
| 37 | B | 60 | 59 | -1 |
| 38 | A | 618 | 618 | +0 |
| 39 | B | 902 | 902 | +0 |
| 40 | A | 179 | 179 | +0 |
| 41 | B | 314 | 314 | +0 |
| 42 | A | 960 | 960 | +0 |
| 43 | B | 449 | 449 | +0 |
| 44 | A | 101 | 100 | -1 |
| 45 | B | 812 | 813 | +1 |
| 46 | A | 747 | 748 | +1 |
| 47 | B | 73 | 73 | +0 |
| 48 | A | 530 | 530 | +0 |
| 49 | B | 939 | 940 | +1 |
| 50 | A | 245 | 245 | +0 |
| 51 | B | 239 | 239 | +0 |
| 52 | A | 936 | 937 | +1 |
| 53 | B | 537 | 537 | +0 |
| 54 | A | 71 | 71 | +0 |
| 55 | B | 741 | 741 | +0 |
| 56 | A | 818 | 819 | +1 |
| 57 | B | 104 | 103 | -1 |
| 58 | A | 442 | 441 | -1 |
| 59 | B | 960 | 960 | +0 |
| 60 | A | 321 | 321 | +0 |
| 61 | B | 174 | 173 | -1 |
| 62 | A | 898 | 898 | +0 |
| 63 | B | 625 | 625 | +0 |
