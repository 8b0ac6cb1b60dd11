# Tone on transistors and on the model, ss_1v08_m40c without mismatch

The tone bench (`benches/tone.py`) converts one coherent tone of 19 cycles in 64 words (5.9375 MHz
at 20 MS/s, 0.6814 V peak, -1 dBFS of the ramp bench's full scale of +-0.7645 V) on the whole
converter on transistors and on the real-number model, at the same sampling instants. The transistor
record is eight runs of ten words, each from reset with its first two words dropped and its tone
shifted so that the rest are eight consecutive samples of the record. The model converts the same
record from this corner's block runs, as the model bench takes them, with its noise terms at zero,
since the transient has no noise. Both leave the offset pins at 0, so in a mismatch sample the
channels' offset difference stands at fs/2, which the tester's trim would take out; the SNDR without
that bin stands beside the whole one. The simulations ran on the schematic of commit 75b7c73 with
uncommitted changes, front end extracted.

The page was made by `make tone CORNER=ss_1v08_m40c SAMPLE=0 JOBS=8`, which runs

```
signoff sim signoff/yucta.toml tone --corner ss_1v08_m40c --out build/tone/ss_1v08_m40c -j 1
python3 benches/tone.py page --corner ss_1v08_m40c --sample 0 --jobs 8 --runs build/tone/ss_1v08_m40c --signoff 'signoff sim signoff/yucta.toml tone --corner ss_1v08_m40c --out build/tone/ss_1v08_m40c -j 1' --design 'commit 75b7c73 with uncommitted changes, front end extracted'
```

## Figures

Spurs are in dBc, harmonics folded into the first Nyquist zone. The difference is the model's figure
less the transistors'.

| figure | transistors | model | difference |
|---|---|---|---|
| SNDR (dB) | 57.91 | 61.18 | +3.27 |
| SNDR without fs/2, the offset that the trim takes out (dB) | 57.93 | 61.20 | +3.26 |
| SFDR (dB) | 65.18 (bin 7) | 67.84 (bin 27) | +2.67 |
| harmonic 3 (bin 7) | -65.18 | -84.93 | -19.75 |
| harmonic 4 (bin 12) | -72.70 | -83.25 | -10.55 |
| image fs/2 - fin (bin 13) | -78.86 | -71.47 | +7.39 |
| harmonic 2 (bin 26) | -71.55 | -83.25 | -11.70 |
| harmonic 5 (bin 31) | -83.75 | -68.42 | +15.33 |

Below -75 dBc on both sides: offset fs/2 (bin 32). Word by word, the model's codes differ from the
transistors' by 2 LSB at most and 0.99 LSB rms. In a record this short a spur of -75 dBc is 0.081
LSB peak, and one word that differs by one code moves a bin by up to 0.031 LSB, so a few such words
move a spur by several dB.

## Codes

| sample | channel | transistors | model | difference |
|---|---|---|---|---|
| 0 | A | 59 | 58 | -1 |
| 1 | B | 660 | 661 | +1 |
| 2 | A | 878 | 879 | +1 |
| 3 | B | 150 | 149 | -1 |
| 4 | A | 356 | 355 | -1 |
| 5 | B | 964 | 965 | +1 |
| 6 | A | 405 | 405 | +0 |
| 7 | B | 121 | 120 | -1 |
| 8 | A | 844 | 846 | +2 |
| 9 | B | 708 | 709 | +1 |
| 10 | A | 63 | 63 | +0 |
| 11 | B | 574 | 574 | +0 |
| 12 | A | 923 | 924 | +1 |
| 13 | B | 210 | 209 | -1 |
| 14 | A | 276 | 275 | -1 |
| 15 | B | 950 | 951 | +1 |
| 16 | A | 493 | 493 | +0 |
| 17 | B | 84 | 83 | -1 |
| 18 | A | 778 | 779 | +1 |
| 19 | B | 784 | 785 | +1 |
| 20 | A | 87 | 85 | -2 |
| 21 | B | 486 | 486 | +0 |
| 22 | A | 952 | 953 | +1 |
| 23 | B | 282 | 281 | -1 |
| 24 | A | 205 | 204 | -1 |
| 25 | B | 920 | 920 | +0 |
| 26 | A | 582 | 582 | +0 |
| 27 | B | 63 | 62 | -1 |
| 28 | A | 702 | 702 | +0 |
| 29 | B | 850 | 851 | +1 |
| 30 | A | 125 | 124 | -1 |
| 31 | B | 398 | 398 | +0 |
| 32 | A | 964 | 965 | +1 |
| 33 | B | 363 | 362 | -1 |
| 34 | A | 146 | 144 | -2 |
| 35 | B | 873 | 874 | +1 |
| 36 | A | 667 | 668 | +1 |
| 37 | B | 59 | 58 | -1 |
| 38 | A | 618 | 618 | +0 |
| 39 | B | 902 | 903 | +1 |
| 40 | A | 179 | 177 | -2 |
| 41 | B | 315 | 314 | -1 |
| 42 | A | 960 | 960 | +0 |
| 43 | B | 449 | 449 | +0 |
| 44 | A | 101 | 99 | -2 |
| 45 | B | 813 | 814 | +1 |
| 46 | A | 747 | 748 | +1 |
| 47 | B | 73 | 72 | -1 |
| 48 | A | 530 | 530 | +0 |
| 49 | B | 939 | 940 | +1 |
| 50 | A | 245 | 244 | -1 |
| 51 | B | 239 | 238 | -1 |
| 52 | A | 936 | 938 | +2 |
| 53 | B | 537 | 537 | +0 |
| 54 | A | 71 | 70 | -1 |
| 55 | B | 741 | 742 | +1 |
| 56 | A | 819 | 819 | +0 |
| 57 | B | 103 | 103 | +0 |
| 58 | A | 441 | 441 | +0 |
| 59 | B | 960 | 961 | +1 |
| 60 | A | 321 | 321 | +0 |
| 61 | B | 174 | 173 | -1 |
| 62 | A | 898 | 899 | +1 |
| 63 | B | 625 | 625 | +0 |
