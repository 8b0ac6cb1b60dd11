# Block benches at the crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast ones with a
high supply and hot. The ranges also allow the crossings, so each block's shortest bench was
run once more, outside CI, at two corners of `benches/crossed.toml`: slow transistors at
1.32 V and 105 C with the resistors and capacitors at their best case (ss_1v32_105c), and
fast transistors at 1.08 V and -40 C with the passives at their worst case (ff_1v08_m40c).
The runs were made on the schematic at commit f73bac4 (the switch after the F1 repair) by

```
signoff sim benches/crossed.toml phases --out build/crossed/phases -j 2
signoff sim benches/crossed.toml switch comparator dac frontend --out build/crossed/blocks -j 2
```

which `make crossed` repeats in one command. Every bench ran, and no block stopped working.

| bench | figure | ss_1v32_105c | ff_1v08_m40c | at the locked corners |
|---|---|---|---|---|
| phases | clock to trkb, ps | 145.6 | 137.6 | 117 (ff) to 223 (ss) |
| phases | non-overlap before the hold phase, ps | 563 | 510 | 432 (ff) to 784 (ss) |
| switch | single-ended delay spread over 0.27 to 1.03 V, ps | 24.0 | 15.2 | 14.6 (tt), 32.5 (ss), 15.4 (ff) |
| switch | on-resistance at 0.27 / 0.65 / 1.03 V, ohm | 66.7 / 72.3 / 77.9 | 67.4 / 76.7 / 86.5 | 82 / 97 / 114 at ss |
| switch | largest \|Vgs\|, \|Vgd\|, \|Vds\|, V | 1.390 | 1.241 | 1.467 at ss, 1.32 V |
| comparator | decision time at 0.25 LSB, ps (1.18 ns budget) | 415 | 499 | 308 (ff) to 883 (ss) |
| comparator | tail drain voltage, V (0.1 V asked) | 0.254 | 0.220 | 0.192 (ss) to 0.256 (ff) |
| comparator | preamplifier gain | 5.43 | 6.67 | 5.36 (ff) to 6.65 (ss) |
| comparator | input noise, .noise estimate, uV rms | 269 | 176 | 180 (ss) to 264 (ff) |
| dac | Cp / C_total | 6.98% | 6.64% | 5.69% (ss) to 7.93% (ff) |
| dac | C8 settling to 0.1 LSB, ns | 1.31 | 1.27 | 0.65 (ff) to 1.81 (ss) |
| frontend | skew, ps | 0.22 | 0.15 | 0.17 to 0.33 |
| frontend | differential delay spread, ps | 0.96 | 8.26 | |

The only figure over a limit is the switch's device stress at ss_1v32_105c, 1.390 V, which
is below the 1.453 V that the row switch_stress already reads at ss_1v08_m40c with 1.32 V,
so the crossing adds no new case to the pending list. The switch bench's single-ended
spread of 24.0 ps at ss_1v32_105c (the bench's figure for the model) is larger than the
20 ps that the differential delay_spread row allows, but the front end's differential
spread there is 0.96 ps.
