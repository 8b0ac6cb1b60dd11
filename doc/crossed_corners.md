# Block benches at the crossed corners

The locked corners pair slow transistors with a low supply and cold, and fast ones with a
high supply and hot. The ranges also allow the crossings, so each block's shortest bench was
run once more, outside CI, at two corners of `benches/crossed.toml`: slow transistors at
1.32 V and 105 C with the resistors and capacitors at their best case (ss_1v32_105c), and
fast transistors at 1.08 V and -40 C with the passives at their worst case (ff_1v08_m40c).
The runs below were made on commit a42a5ed (the widened hold delay chain, the front end
drawn and simulated extracted in every bench that holds it) by

```
make crossed
```

which runs `signoff sim benches/crossed.toml switch phases comparator dac frontend --out build/crossed -j 2`.
Every bench ran, and no block stopped working. The last column gives the same runs on the
schematic of commit f73bac4 (the switch after the F1 repair, before the layout), from the
first version of this page.

| bench | figure | ss_1v32_105c | ff_1v08_m40c | both, commit f73bac4 |
|---|---|---|---|---|
| phases | clock to trkb, ps | 158.0 | 145.2 | 145.6 / 137.6 |
| phases | non-overlap before the hold phase, ps | 566 | 529 | 563 / 510 |
| switch | single-ended delay spread over 0.27 to 1.03 V, ps | 9.2 | 40.9 | 24.0 / 15.2 |
| switch | on-resistance at 0.27 / 0.65 / 1.03 V, ohm | 69.6 / 76.9 / 85.0 | 71.3 / 83.1 / 95.9 | 66.7 / 72.3 / 77.9 and 67.4 / 76.7 / 86.5 |
| switch | largest \|Vgs\|, \|Vgd\|, \|Vds\|, V | 1.365 | 1.207 | 1.390 / 1.241 |
| switch | forward junction bias, V | 0.140 | 0.205 | |
| comparator | decision time at 0.25 LSB, ps (1.18 ns budget) | 422 | 497 | 415 / 499 |
| comparator | tail drain voltage, V (0.1 V asked) | 0.254 | 0.220 | 0.254 / 0.220 |
| comparator | preamplifier gain | 5.43 | 6.67 | 5.43 / 6.67 |
| comparator | input noise, .noise estimate, uV rms | 269 | 176 | 269 / 176 |
| dac | Cp / C_total | 6.98% | 6.64% | 6.98% / 6.64% |
| dac | C8 settling to 0.1 LSB, ns | 1.31 | 1.27 | 1.31 / 1.27 |
| frontend | skew, ps | 0.22 | 1.60 | 0.22 / 0.15 |
| frontend | differential delay spread, ps | 6.75 | 12.23 | 0.96 / 8.26 |

What failed: nothing stopped working, and no row of the specification or of the project
would miss at these crossings. The only figure over a limit is the switch's device stress
at ss_1v32_105c, 1.365 V against 1.32 V, below the 1.367 to 1.421 V that the row
switch_stress already reads at the locked corners with 1.32 V (pending, with its attempts in
`doc/failures.md`), so the crossing adds no new case to the pending list. The differential
delay spread that the project's row delay_spread limits to 20 ps reads 12.23 ps at
ff_1v08_m40c in the front end's own bench. The switch bench's single-ended spread there,
40.9 ps (the bench's sampling delay of one side goes from -30 to -68 ps as its input rises
from 0.27 to 1.03 V), is a parameter for the model rather than a row: in
the differential front end the two sides' delays move together and the difference is what
the 12.23 ps reads.
