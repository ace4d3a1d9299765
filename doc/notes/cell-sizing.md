# Bit cell sizing

The first-cut cell (pull-down 0.60/0.13, pull-up 0.15/0.13, pass gate 0.30/0.13) was
never run with mismatch, and missed two aims when it was run without it.

- It leaked 9.1 nA a cell at ff, 1.32 V, 125 C, so 2.33 uA for the array against the
  2 uA share. The wide pass gate and the minimum-length PMOS were the cause: a 0.15 um
  PMOS leaks 2.83 nA at L = 0.13 um and 0.62 nA at L = 0.40 um.
- Its write margin was 243 mV at sf and 277 mV at ss, below the 300 mV mean aim.

Fix: pass gate 0.20/0.13 and pull-up 0.15/0.40.

An intermediate size (pull-down 0.40/0.13, pull-up 0.15/0.25, pass gate 0.20/0.13)
then lost read margin, 155 mV at fs and ff, because the weaker pull-up lets the read
disturb move further. The pull-down was widened to 0.65 um, which gives a
pull-down to pass-gate ratio of 3.25 and a pull-up to pass-gate ratio of 0.24.

Longer NMOS channels do not cut leakage in this kit: a 1 um wide NMOS leaks 7.1 nA at
L = 0.13 um and 30.3 nA at L = 0.25 um (ff, 125 C), so the NMOS stay at minimum length
and narrow.

Figures of the final cell, from op decks outside signoff: read current 38.6 uA at ss,
-40 C, 1.08 V, and leakage 6.94 nA a cell at ff, 125 C (1.78 uA for 256 cells). The
mismatch runs of the three cell rows are in the README's results table.

## Mismatch runs of 300 samples

The two margin rows were run once more with 300 samples, outside CI, on the extracted
cell (`signoff sim signoff/louram.toml snm --corner ff --samples 300 -j 2` and
`signoff sim signoff/louram.toml write --corner ss --samples 300 -j 2`), beside the
30-sample figures of the same corners and cell (`signoff sim signoff/louram.toml snm
write retention -j 2`):

| Row | Corner | Samples | Mean | Sigma | Mean minus 3 sigma | Limit |
|---|---|---|---|---|---|---|
| read_snm | ff | 30 | 161.8 mV | 8.0 mV | 137.7 mV | 80 mV |
| read_snm | ff | 300 | 159.2 mV | 9.2 mV | 131.7 mV | 80 mV |
| write_margin | ss | 30 | 307.5 mV | 17.5 mV | 255.0 mV | 150 mV |
| write_margin | ss | 300 | 307.8 mV | 20.4 mV | 246.5 mV | 150 mV |

The 300-sample sigmas are 14 % and 17 % above the 30-sample ones, within the spread
expected of a 30-sample estimate, and both rows keep more than 50 mV over their limits.
