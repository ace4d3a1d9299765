# Corner crossings

CI judges the macro at five corners. The crossings below are the other combinations
of process, supply and temperature that the specification's ranges allow, where a
block can fail that the five corners do not exercise. We run the blocks' shortest
benches there with `make crossings`, which uses `crossings/louram_crossings.toml`
(the CI configuration with eight more corners) and is not part of `make test`.
Slow and cold (ss, 1.08 V, -40 C) is CI's ss corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_lv | ff | 1.08 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 125 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| sf_hv | sf | 1.32 V | -40 C | typical |
| fs_hv | fs | 1.32 V | 125 C | typical |
| tt_lv | tt | 1.08 V | 27 C | typical |
| tt_hv | tt | 1.32 V | 27 C | typical |

The access rows carry both ends of the temperature range, so `access` ran at -40 C and
125 C at every crossing, whatever the crossing's own temperature. The mismatch rows
ran their 30 samples at every crossing.

## Results

Run `signoff sim crossings/louram_crossings.toml snm write retention access sequence
standby --corner ff_lv,ss_bcs,ff_wcs,ff_cold,sf_hv,fs_hv,tt_lv,tt_hv -j 3` on commit
df3bf92, and the same command for `sense` alone on commit 4013377 (the sense bench as
two decks, with `trtol=20` in the working tree's options), all with the extracted slice
and cell:

| Row | Limit | Worst | Where | All crossings | Status |
|---|---|---|---|---|---|
| `access_slow` | at most 4 ns | 3.317 ns | ss_bcs, 125 C | 1.277 to 3.317 ns | met |
| `access_slow_3ns` (stretch) | at most 3 ns | 3.317 ns | ss_bcs, 125 C | 1.277 to 3.317 ns | missed at ss_bcs, 125 C only |
| `read_snm` | at least 80 mV | 127.1 mV | ff_lv | 127.1 to 331.2 mV | met |
| `write_margin` | at least 150 mV | 255.0 mV | ss_bcs | 255.0 to 674.5 mV | met |
| `retention` (stretch) | at most 700 mV | 191.5 mV | fs_hv | 36.7 to 191.5 mV | met |
| `sense_split` | within 0.5 | 0.382 | ss_bcs | -0.252 to 0.382 | met |
| `standby_leakage` | at most 20 uA | 4.24 uA | ff_wcs | 0.001 to 4.24 uA | met |
| `sequence_bits` | at least 40 bits | 40 bits | every crossing | 40 | met |
| `sequence_hold` | at most 0 bits | 0 bits | every crossing | 0 | met |
| `sequence_glitch` | within 100 mV | 19.5 mV | ff_wcs | 12.8 to 19.5 mV | met |

Every block works at every crossing. The one miss is the stretch access row at ss
with the capacitors' best case, which is the same figure as CI's ss corner at 125 C:
the kit's resistor and capacitor corners do not touch LOURAM's own circuits, which use
no kit resistor or capacitor, so ss_bcs equals ss and ff_wcs equals ff_cold once both
run at the same temperature. The lowest read SNM moved from ff (137.7 mV in CI's
corners) to ff at 1.08 V (127.1 mV), still 47 mV over the limit, so no row was added.
The smallest split at SAE is at ss (100.8 to 165.7 mV over the samples), and every
other crossing has at least 190 mV.
