# Tone on transistors and on the model, ss_1v08_m40c, mismatch sample 2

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

The page was made by `make tone CORNER=ss_1v08_m40c SAMPLE=2 JOBS=8`, which runs

```
signoff sim signoff/yucta.toml tone --corner ss_1v08_m40c --samples 2 --out build/tone/ss_1v08_m40c_sample2 -j 1
python3 benches/tone.py page --corner ss_1v08_m40c --sample 2 --jobs 8 --runs build/tone/ss_1v08_m40c_sample2 --signoff 'signoff sim signoff/yucta.toml tone --corner ss_1v08_m40c --samples 2 --out build/tone/ss_1v08_m40c_sample2 -j 1' --design 'commit 75b7c73 with uncommitted changes, front end extracted'
```

## Figures

Spurs are in dBc, harmonics folded into the first Nyquist zone. The difference is the model's figure
less the transistors'.

| figure | transistors | model | difference |
|---|---|---|---|
| SNDR (dB) | 47.19 | 56.06 | +8.87 |
| SNDR without fs/2, the offset that the trim takes out (dB) | 59.78 | 58.44 | -1.34 |
| SFDR (dB) | 47.44 (bin 32) | 59.82 (bin 32) | +12.38 |
| harmonic 3 (bin 7) | -75.76 | -66.13 | +9.63 |
| harmonic 4 (bin 12) | -71.93 | -77.02 | -5.10 |
| image fs/2 - fin (bin 13) | -74.19 | -71.17 | +3.02 |
| harmonic 5 (bin 31) | -68.20 | -79.23 | -11.03 |
| offset fs/2 (bin 32) | -47.44 | -59.82 | -12.38 |

Below -75 dBc on both sides: harmonic 2 (bin 26). Word by word, the model's codes differ from the
transistors' by 4 LSB at most and 2.11 LSB rms. In a record this short a spur of -75 dBc is 0.081
LSB peak, and one word that differs by one code moves a bin by up to 0.031 LSB, so a few such words
move a spur by several dB.

## Codes

| sample | channel | transistors | model | difference |
|---|---|---|---|---|
| 0 | A | 60 | 58 | -2 |
| 1 | B | 664 | 662 | -2 |
| 2 | A | 878 | 879 | +1 |
| 3 | B | 153 | 150 | -3 |
| 4 | A | 356 | 355 | -1 |
| 5 | B | 967 | 966 | -1 |
| 6 | A | 406 | 405 | -1 |
| 7 | B | 124 | 121 | -3 |
| 8 | A | 845 | 846 | +1 |
| 9 | B | 711 | 710 | -1 |
| 10 | A | 65 | 63 | -2 |
| 11 | B | 578 | 576 | -2 |
| 12 | A | 923 | 924 | +1 |
| 13 | B | 214 | 210 | -4 |
| 14 | A | 276 | 275 | -1 |
| 15 | B | 953 | 952 | -1 |
| 16 | A | 494 | 493 | -1 |
| 17 | B | 87 | 84 | -3 |
| 18 | A | 779 | 780 | +1 |
| 19 | B | 787 | 786 | -1 |
| 20 | A | 87 | 85 | -2 |
| 21 | B | 489 | 486 | -3 |
| 22 | A | 952 | 953 | +1 |
| 23 | B | 285 | 282 | -3 |
| 24 | A | 205 | 204 | -1 |
| 25 | B | 923 | 921 | -2 |
| 26 | A | 582 | 582 | +0 |
| 27 | B | 67 | 63 | -4 |
| 28 | A | 702 | 703 | +1 |
| 29 | B | 853 | 852 | -1 |
| 30 | A | 126 | 124 | -2 |
| 31 | B | 402 | 398 | -4 |
| 32 | A | 964 | 965 | +1 |
| 33 | B | 366 | 363 | -3 |
| 34 | A | 146 | 144 | -2 |
| 35 | B | 876 | 875 | -1 |
| 36 | A | 668 | 669 | +1 |
| 37 | B | 63 | 59 | -4 |
| 38 | A | 618 | 619 | +1 |
| 39 | B | 905 | 904 | -1 |
| 40 | A | 179 | 177 | -2 |
| 41 | B | 318 | 314 | -4 |
| 42 | A | 960 | 960 | +0 |
| 43 | B | 452 | 449 | -3 |
| 44 | A | 101 | 99 | -2 |
| 45 | B | 816 | 814 | -2 |
| 46 | A | 748 | 749 | +1 |
| 47 | B | 76 | 73 | -3 |
| 48 | A | 531 | 530 | -1 |
| 49 | B | 943 | 942 | -1 |
| 50 | A | 245 | 244 | -1 |
| 51 | B | 242 | 239 | -3 |
| 52 | A | 937 | 938 | +1 |
| 53 | B | 541 | 538 | -3 |
| 54 | A | 72 | 70 | -2 |
| 55 | B | 744 | 742 | -2 |
| 56 | A | 819 | 820 | +1 |
| 57 | B | 107 | 103 | -4 |
| 58 | A | 442 | 441 | -1 |
| 59 | B | 963 | 962 | -1 |
| 60 | A | 322 | 321 | -1 |
| 61 | B | 177 | 173 | -4 |
| 62 | A | 899 | 900 | +1 |
| 63 | B | 628 | 627 | -1 |
